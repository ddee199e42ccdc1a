// chains of the central cells, alternating as the chain rule gives them.
// the kit's inv_1 stands in for the odd-row input inverters of the adder and
// for sip_priob_1 between arbiter rows until the library has its own cells.
module sip_block (
    input  [5:0] maj_a,
    input  [5:0] maj_b,
    input        maj_ci,
    output       maj_co,
    input  [7:0] inc_a,
    input        inc_ci,
    output [7:0] inc_s,
    output       inc_co,
    input  [3:0] arb_req,
    input        arb_kill_in,
    output [3:0] arb_grant,
    output       arb_kill_out
);

    // carry chain: even rows take the carry true, odd rows complemented;
    // the top row drives the carry out of the chain at twice the drive
    wire [6:0] carry;
    wire [5:1] a_n;
    wire [5:1] b_n;

    assign carry[0] = maj_ci;

    genvar i;
    generate
        for (i = 0; i < 6; i = i + 2) begin : maj
            sip_maj3i_1 even (.A(maj_a[i]), .B(maj_b[i]), .CI(carry[i]), .CO_N(carry[i + 1]));
            sky130_fd_sc_hd__inv_1 odd_a (.A(maj_a[i + 1]), .Y(a_n[i + 1]));
            sky130_fd_sc_hd__inv_1 odd_b (.A(maj_b[i + 1]), .Y(b_n[i + 1]));
            if (i < 4) begin : inner
                sip_maj3i_1 odd (.A(a_n[i + 1]), .B(b_n[i + 1]), .CI(carry[i + 1]), .CO_N(carry[i + 2]));
            end else begin : top
                sip_maj3i_2 odd (.A(a_n[i + 1]), .B(b_n[i + 1]), .CI(carry[i + 1]), .CO_N(carry[i + 2]));
            end
        end
    endgenerate

    assign maj_co = carry[6];

    // incrementer: sip_inc_1 in even rows, sip_incb_1 in odd rows
    wire [8:0] inc_carry;

    assign inc_carry[0] = inc_ci;

    generate
        for (i = 0; i < 8; i = i + 2) begin : inc
            sip_inc_1 even (.A(inc_a[i]), .CI(inc_carry[i]), .S(inc_s[i]), .CO_N(inc_carry[i + 1]));
            sip_incb_1 odd (.A(inc_a[i + 1]), .CI_N(inc_carry[i + 1]), .S(inc_s[i + 1]), .CO(inc_carry[i + 2]));
        end
    endgenerate

    assign inc_co = inc_carry[8];

    // arbiter: each row's complemented kill is inverted back for the next
    wire [4:0] kill;
    wire [3:0] kill_n;

    assign kill[0] = arb_kill_in;

    generate
        for (i = 0; i < 4; i = i + 1) begin : arb
            sip_prio_1 row (.REQ(arb_req[i]), .KILL_IN(kill[i]), .GRANT(arb_grant[i]), .KILL_OUT_N(kill_n[i]));
            sky130_fd_sc_hd__inv_1 turn (.A(kill_n[i]), .Y(kill[i + 1]));
        end
    endgenerate

    assign arb_kill_out = kill[4];

endmodule

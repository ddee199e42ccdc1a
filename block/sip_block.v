// chains of the central cells, alternating as the chain rule gives them.
// the kit's inv_1 stands in for the odd-row input inverters of the adder and
// for sip_priob_1 between arbiter rows until the library has its own cells.
module sip_block (
    input  [3:0] maj_a,
    input  [3:0] maj_b,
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

    // carry chain: even rows take the carry true, odd rows complemented
    wire [4:0] carry;
    wire [3:1] a_n;
    wire [3:1] b_n;

    assign carry[0] = maj_ci;

    sip_maj3i_1 maj0 (.A(maj_a[0]), .B(maj_b[0]), .CI(carry[0]), .CO_N(carry[1]));

    sky130_fd_sc_hd__inv_1 maj1_ia (.A(maj_a[1]), .Y(a_n[1]));
    sky130_fd_sc_hd__inv_1 maj1_ib (.A(maj_b[1]), .Y(b_n[1]));
    sip_maj3i_1 maj1 (.A(a_n[1]), .B(b_n[1]), .CI(carry[1]), .CO_N(carry[2]));

    sip_maj3i_1 maj2 (.A(maj_a[2]), .B(maj_b[2]), .CI(carry[2]), .CO_N(carry[3]));

    sky130_fd_sc_hd__inv_1 maj3_ia (.A(maj_a[3]), .Y(a_n[3]));
    sky130_fd_sc_hd__inv_1 maj3_ib (.A(maj_b[3]), .Y(b_n[3]));
    sip_maj3i_1 maj3 (.A(a_n[3]), .B(b_n[3]), .CI(carry[3]), .CO_N(carry[4]));

    assign maj_co = carry[4];

    // incrementer: sip_inc_1 in even rows, sip_incb_1 in odd rows
    wire [8:0] inc_carry;

    assign inc_carry[0] = inc_ci;

    genvar i;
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

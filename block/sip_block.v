// chains of the drawn row cells, alternating as the chain rule gives them.
// the kit's inv_1 stands in for the adder's input and output inverters and
// for sip_priob_1 between arbiter rows until the library has its own cells.
module sip_block (
    input  [5:0] add_a,
    input  [5:0] add_b,
    input        add_ci,
    output [5:0] add_s,
    output       add_co,
    input  [7:0] inc_a,
    input        inc_ci,
    output [7:0] inc_s,
    output       inc_co,
    input  [3:0] arb_req,
    input        arb_kill_in,
    output [3:0] arb_grant,
    output       arb_kill_out
);

    // adder bits: even rows take the carry true, odd rows complemented, with A
    // and B inverted so that the self-dual carry and sum come out true; the top
    // row drives the carry out of the chain at twice the drive
    wire [6:0] carry;
    wire [5:1] a_n;
    wire [5:1] b_n;
    wire [5:0] sum_n;

    assign carry[0] = add_ci;

    genvar i;
    generate
        for (i = 0; i < 6; i = i + 2) begin : add
            sip_maj3i_1 even_carry (.A(add_a[i]), .B(add_b[i]), .CI(carry[i]), .CO_N(carry[i + 1]));
            sip_sumi_1 even_sum (.A(add_a[i]), .B(add_b[i]), .CI(carry[i]), .CO_N(carry[i + 1]), .S_N(sum_n[i]));
            sky130_fd_sc_hd__inv_1 even_s (.A(sum_n[i]), .Y(add_s[i]));

            sky130_fd_sc_hd__inv_1 odd_a (.A(add_a[i + 1]), .Y(a_n[i + 1]));
            sky130_fd_sc_hd__inv_1 odd_b (.A(add_b[i + 1]), .Y(b_n[i + 1]));
            if (i < 4) begin : inner
                sip_maj3i_1 odd_carry (.A(a_n[i + 1]), .B(b_n[i + 1]), .CI(carry[i + 1]), .CO_N(carry[i + 2]));
            end else begin : top
                sip_maj3i_2 odd_carry (.A(a_n[i + 1]), .B(b_n[i + 1]), .CI(carry[i + 1]), .CO_N(carry[i + 2]));
            end
            sip_sumi_1 odd_sum (
                .A(a_n[i + 1]), .B(b_n[i + 1]), .CI(carry[i + 1]), .CO_N(carry[i + 2]), .S_N(add_s[i + 1])
            );
        end
    endgenerate

    assign add_co = carry[6];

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

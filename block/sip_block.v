// chains of the drawn row cells, alternating as the chain rule gives them, each
// driven to its port through sip_cbuf_2 and sip_cbuf_4. the kit's inv_1 stands in
// for the adder's input and output inverters until the library has its own.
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
    input  [7:0] arb_req,
    input        arb_kill_in,
    output [7:0] arb_grant,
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

    wire add_carry_n;

    sip_cbuf_2 add_out_2 (.A(carry[6]), .Y(add_carry_n));
    sip_cbuf_4 add_out_4 (.A(add_carry_n), .Y(add_co));

    // incrementer: sip_inc_1 in even rows, sip_incb_1 in odd rows
    wire [8:0] inc_carry;

    assign inc_carry[0] = inc_ci;

    generate
        for (i = 0; i < 8; i = i + 2) begin : inc
            sip_inc_1 even (.A(inc_a[i]), .CI(inc_carry[i]), .S(inc_s[i]), .CO_N(inc_carry[i + 1]));
            sip_incb_1 odd (.A(inc_a[i + 1]), .CI_N(inc_carry[i + 1]), .S(inc_s[i + 1]), .CO(inc_carry[i + 2]));
        end
    endgenerate

    wire inc_carry_n;

    sip_cbuf_2 inc_out_2 (.A(inc_carry[8]), .Y(inc_carry_n));
    sip_cbuf_4 inc_out_4 (.A(inc_carry_n), .Y(inc_co));

    // arbiter: sip_prio_1 in even rows, sip_priob_1 in odd rows
    wire [8:0] kill;

    assign kill[0] = arb_kill_in;

    generate
        for (i = 0; i < 8; i = i + 2) begin : arb
            sip_prio_1 even (.REQ(arb_req[i]), .KILL_IN(kill[i]), .GRANT(arb_grant[i]), .KILL_OUT_N(kill[i + 1]));
            sip_priob_1 odd (
                .REQ(arb_req[i + 1]), .KILL_IN_N(kill[i + 1]), .GRANT(arb_grant[i + 1]), .KILL_OUT(kill[i + 2])
            );
        end
    endgenerate

    wire arb_kill_n;

    sip_cbuf_2 arb_out_2 (.A(kill[8]), .Y(arb_kill_n));
    sip_cbuf_4 arb_out_4 (.A(arb_kill_n), .Y(arb_kill_out));

endmodule

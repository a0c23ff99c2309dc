// -----------------------------------------------------------------------------
// reset_power.v   One dfrtp_1 on its own ports
// -----------------------------------------------------------------------------

module reset_power (clk, d, reset_b, q);
    input  clk;
    input  d;
    input  reset_b;
    output q;

    sky130_fd_sc_hd__dfrtp_1 r0 (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q));
endmodule

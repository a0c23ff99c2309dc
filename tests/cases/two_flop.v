// -----------------------------------------------------------------------------
// two_flop.v   Two dfxtp_4 flops joined by one wire
// -----------------------------------------------------------------------------

module two_flop (clk, d, q);
    input  clk;
    input  d;
    output q;

    wire   middle;

    sky130_fd_sc_hd__dfxtp_4 launch  (.CLK(clk), .D(d),      .Q(middle));
    sky130_fd_sc_hd__dfxtp_4 capture (.CLK(clk), .D(middle), .Q(q));
endmodule

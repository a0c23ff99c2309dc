// -----------------------------------------------------------------------------
// beside_kit.v   A dfxtp_4 driving a kit inverter
// -----------------------------------------------------------------------------

module beside_kit (clk, d, q);
    input  clk;
    input  d;
    output q;

    wire   middle;

    sky130_fd_sc_hd__dfxtp_4 launch (.CLK(clk), .D(d),      .Q(middle));
    sky130_fd_sc_hd__inv_1   after  (.A(middle), .Y(q));
endmodule

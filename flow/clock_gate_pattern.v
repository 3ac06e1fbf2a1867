// Pattern of the clock gate as read_slang leaves it, a latch open while CLK is
// low and an AND. The extract pass replaces each match with the kit's cell of
// the same name, so the ports are the cell's.
module sg13g2_lgcp_1 (
    input  CLK,
    input  GATE,
    output GCLK
);
  wire enable;
  \$dlatch #(
      .EN_POLARITY(0),
      .WIDTH(1)
  ) latch (
      .EN(CLK),
      .D (GATE),
      .Q (enable)
  );
  \$and #(
      .A_SIGNED(0),
      .B_SIGNED(0),
      .A_WIDTH(1),
      .B_WIDTH(1),
      .Y_WIDTH(1)
  ) gate (
      .A(CLK),
      .B(enable),
      .Y(GCLK)
  );
endmodule

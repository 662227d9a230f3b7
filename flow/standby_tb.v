// Standby bench for the routed search logic
`timescale 1ns / 1ps

module standby_tb;
  reg CLK = 1'b0, RSTN = 1'b0, EN = 1'b0, SEARCH = 1'b0, AUTO = 1'b0, LOWER = 1'b0;
  reg [2:0] TRIM = 3'd0;
  wire SENSE_EN, SAMPLE, STROBE, ATTEN, DONE, FOUND, LIMIT;
  wire [2:0] NOTCH, CODE;
  reg [1023:0] vcd;

  search dut (
      .CLK(CLK), .RSTN(RSTN), .EN(EN), .SEARCH(SEARCH), .AUTO(AUTO), .TRIM(TRIM), .LOWER(LOWER),
      .SENSE_EN(SENSE_EN), .SAMPLE(SAMPLE), .STROBE(STROBE), .ATTEN(ATTEN), .NOTCH(NOTCH), .CODE(CODE),
      .DONE(DONE), .FOUND(FOUND), .LIMIT(LIMIT)
  );

  // 200 MHz clock
  always #2.5 CLK = !CLK;

  // Reset released, EN low, then 5 us of standby in the dump
  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) begin
      $display("standby: no +vcd= file named");
      $finish;
    end
    #21 RSTN = 1'b1;
    #179;
    if ({SENSE_EN, SAMPLE, STROBE, ATTEN, DONE, FOUND, LIMIT, NOTCH, CODE} !== 13'd0) begin
      $display("standby: outputs not all low after reset: %b", {SENSE_EN, SAMPLE, STROBE, ATTEN, DONE, FOUND, LIMIT, NOTCH, CODE});
      $finish;
    end
    $dumpfile(vcd);
    $dumpvars(0, dut);
    #5000;
    $dumpflush;
    $display("standby: dumped 5000 ns");
    $finish;
  end
endmodule

// Search logic reset test
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD_NS = 5.0;

  logic CLK = 1'b0, RSTN, EN = 1'b1, SEARCH = 1'b0, AUTO = 1'b1;
  logic [2:0] TRIM = 3'd5;
  logic LOWER = 1'b0;
  logic SENSE_EN, SAMPLE, STROBE, ATTEN, DONE, FOUND, LIMIT;
  logic [2:0] NOTCH, CODE;
  logic running = 1'b0;

  search dut (.*);

  always #(PERIOD_NS / 2) if (running) CLK = ~CLK;

  // Each output bit that is ever X or Z from reset on counts once.
  localparam int OUTPUT_BITS = 13;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  string names[OUTPUT_BITS] = '{"SENSE_EN", "SAMPLE", "STROBE", "ATTEN", "DONE", "FOUND", "LIMIT", "NOTCH[2]",
                                "NOTCH[1]", "NOTCH[0]", "CODE[2]", "CODE[1]", "CODE[0]"};

  task automatic check(input string when);
    logic [OUTPUT_BITS-1:0] value;
    value = {SENSE_EN, SAMPLE, STROBE, ATTEN, DONE, FOUND, LIMIT, NOTCH, CODE};
    for (int k = 0; k < OUTPUT_BITS; k++)
      if (value[OUTPUT_BITS-1-k] !== 1'b0 && value[OUTPUT_BITS-1-k] !== 1'b1 && !unknown[k]) begin
        unknown[k] = 1'b1;
        $display("logic: %s unknown %s", names[k], when);
      end
  endtask

  task automatic cycles(input int count, input string when);
    repeat (count) begin
      @(posedge CLK);
      #1 check(when);
    end
  endtask

  initial begin
    int count;

    // reset with the clock stopped, driven low from power-up
    #0.5 RSTN = 1'b0;
    #1 check("in reset with the clock stopped");
    $display("logic: reset asserted with the clock stopped");

    // reset with the clock running, then released
    running = 1'b1;
    cycles(10, "in reset with the clock running");
    RSTN = 1'b1;
    cycles(60, "after reset release");
    $display("logic: reset released, wake-up count run");

    // a search and an EN fall after reset
    SEARCH = 1'b1;
    cycles(4, "at a SEARCH edge");
    SEARCH = 1'b0;
    cycles(100, "during a search");
    EN = 1'b0;
    cycles(10, "after EN fell");
    $display("logic: search and EN fall run");

    count = 0;
    for (int k = 0; k < OUTPUT_BITS; k++) count += unknown[k];
    $display("logic.unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule

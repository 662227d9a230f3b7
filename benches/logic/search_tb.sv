// Search logic testbench around the model's levels
`timescale 1ns / 1ps

module search_tb;

  localparam real PERIOD_NS = 5.0;
  localparam real DWELL_NS = 15.0;
  localparam real POWER_UP_NS = 40.0;
  localparam real EXCESS_LIMIT_DB = 0.3;
  localparam int TIMEOUT_CYCLES = 400;
  localparam real WATCHDOG_NS = 100000.0;

  logic CLK = 1'b0, RSTN, EN = 1'b0, SEARCH = 1'b0, AUTO = 1'b1;
  logic [2:0] TRIM = 3'd0;
  logic LOWER = 1'b0;
  logic SENSE_EN, SAMPLE, STROBE, ATTEN, DONE, FOUND, LIMIT;
  logic [2:0] NOTCH, CODE;

  search dut (.*);

  always #(PERIOD_NS / 2) CLK = ~CLK;

  int failures = 0;
  string case_name = "start";

  // cases
  real offset_db_list[] = '{-0.3, -0.29, -0.15, 0.0, 0.15, 0.29, 0.3};
  real atten_list[] = '{4.0, 6.0};
  string abort_points[] = '{"at SENSE_EN", "while SAMPLE is high", "at the third STROBE", "while ATTEN is high",
                            "at the last STROBE"};

  task automatic fail(input string message);
    failures++;
    $display("logic: FAIL %s: %s", case_name, message);
  endtask

  // Level sensor: hold capacitor, auto-zeroed comparator with its offset, ATTEN on the present level, each
  // control ANDed with EN as inside the macro.
  real level[8];
  real offset_db = 0.0;
  real atten_db = 5.0;
  real held_db = 0.0;

  function automatic real present_db();
    return level[NOTCH] - (ATTEN ? atten_db : 0.0);
  endfunction

  always @(SAMPLE or NOTCH or ATTEN or EN or SENSE_EN)
    if (SAMPLE && SENSE_EN && EN) held_db = present_db();

  always @(posedge STROBE)
    if (SENSE_EN && EN) LOWER <= present_db() + offset_db < held_db;
    else LOWER <= 1'b0;

  always @(negedge SENSE_EN or negedge EN) LOWER <= 1'b0;

  // Sensor protocol: settled code at every decision, controls only while the sensor is on.
  realtime code_moved = 0.0, sensor_on = 0.0, enable_fell = 0.0;

  always @(NOTCH or ATTEN) code_moved = $realtime;
  always @(posedge SENSE_EN) sensor_on = $realtime;
  always @(negedge EN) enable_fell = $realtime;

  always @(posedge STROBE)
    if ($realtime - code_moved < DWELL_NS - 0.01)
      fail($sformatf("STROBE %.1f ns after the code moved", $realtime - code_moved));

  logic sample_was = 1'b0;

  always @(SAMPLE) begin
    if (sample_was === 1'b1 && SAMPLE === 1'b0) check_sample_release();
    sample_was = SAMPLE;
  end

  task automatic check_sample_release();
    if ($realtime - code_moved < DWELL_NS - 0.01)
      fail($sformatf("SAMPLE opened %.1f ns after the code moved", $realtime - code_moved));
    if ($realtime - sensor_on < POWER_UP_NS - 0.01)
      fail($sformatf("SAMPLE opened %.1f ns after SENSE_EN rose", $realtime - sensor_on));
  endtask

  always @(posedge CLK) begin
    if ((SAMPLE || STROBE || ATTEN) && !SENSE_EN) fail("a sensor control high with SENSE_EN low");
    if (SAMPLE && STROBE) fail("SAMPLE and STROBE high together");
    if (SENSE_EN && DONE) fail("DONE high while the sensor is on");
    if (CODE !== NOTCH) fail("CODE differs from the notch's code");
    if (!EN && $realtime - enable_fell > 4 * PERIOD_NS && (SENSE_EN || SAMPLE || STROBE || ATTEN))
      fail("a sensor control still high four cycles after EN fell");
  end

  // Prediction from the same levels
  int predicted_best;
  bit predicted_found;
  real predicted_lowest_db;

  task automatic predict();
    real held, lowest;
    held = level[0];
    lowest = level[0];
    predicted_best = 0;
    for (int code = 1; code < 8; code++) begin
      if (level[code] < lowest) lowest = level[code];
      if (level[code] + offset_db < held) begin
        predicted_best = code;
        held = level[code];
      end
    end
    predicted_found = !(level[0] - atten_db + offset_db < held) || !(level[7] - atten_db + offset_db < held);
    predicted_lowest_db = lowest;
  endtask

  // stimulus
  task automatic cycles(input int count);
    repeat (count) @(posedge CLK);
    #1;
  endtask

  task automatic pulse_search();
    SEARCH = 1'b1;
    cycles(4);
    SEARCH = 1'b0;
  endtask

  task automatic power_up();
    EN = 1'b1;
    cycles(50);
  endtask

  task automatic enable_again(input int low_cycles, input int high_cycles);
    EN = 1'b0;
    cycles(low_cycles);
    EN = 1'b1;
    cycles(high_cycles);
  endtask

  task automatic reset_pulse();
    RSTN = 1'b0;
    cycles(2);
    RSTN = 1'b1;
  endtask

  task automatic check_idle(input logic [2:0] code, input string when);
    if (SENSE_EN || SAMPLE || STROBE || ATTEN)
      fail($sformatf("%s: sensor controls %b%b%b%b, not all low", when, SENSE_EN, SAMPLE, STROBE, ATTEN));
    if (NOTCH !== code) fail($sformatf("%s: code %0d, expected %0d", when, NOTCH, code));
  endtask

  task automatic wait_done(output bit ended, output int taken);
    ended = 1'b0;
    for (taken = 0; taken < TIMEOUT_CYCLES; taken++) begin
      @(posedge CLK);
      if (DONE === 1'b1) begin
        ended = 1'b1;
        break;
      end
    end
    #1;
  endtask

  // One whole search on the present levels, checked against the prediction.
  task automatic whole_search(input string name, input bit judge_excess);
    logic [2:0] previous, result_code;
    bit ended;
    int taken;
    case_name = name;
    predict();
    previous = NOTCH;
    pulse_search();
    if (DONE !== 1'b0) fail("DONE still high after the SEARCH edge");
    wait_done(ended, taken);
    if (!ended) begin
      fail($sformatf("DONE never rose in %0d cycles", TIMEOUT_CYCLES));
      return;
    end
    result_code = predicted_found ? 3'(predicted_best) : previous;
    check_idle(result_code, "after DONE");
    if (FOUND !== predicted_found) fail($sformatf("FOUND %b, expected %b", FOUND, predicted_found));
    if (LIMIT !== (predicted_found && (predicted_best == 0 || predicted_best == 7)))
      fail($sformatf("LIMIT %b with code %0d", LIMIT, NOTCH));
    if (judge_excess && predicted_found && level[NOTCH] - predicted_lowest_db > EXCESS_LIMIT_DB)
      fail($sformatf("kept level %.2f dB above the lowest", level[NOTCH] - predicted_lowest_db));
    $display("logic: %s: code %0d to %0d, FOUND %b, LIMIT %b, %.2f dB above the lowest, %0d cycles", name, previous,
             NOTCH, FOUND, LIMIT, level[NOTCH] - predicted_lowest_db, taken + 4);
  endtask

  // A case that waits for an edge that never comes ends the bench as a failure.
  initial begin
    #(WATCHDOG_NS);
    fail($sformatf("the bench did not end within %.0f ns", WATCHDOG_NS));
    $display("logic.failures = %0d", failures);
    $finish(0);
  end

  // Levels from the model at each corner
  localparam int MAX_CORNERS = 8;
  string corners[MAX_CORNERS];
  int corner_count = 0;
  real corner_level[MAX_CORNERS * 8];

  task automatic read_levels();
    string path, name;
    int handle, count;
    real value;
    if (!$value$plusargs("levels=%s", path)) begin
      fail("no +levels file given");
      return;
    end
    handle = $fopen(path, "r");
    if (handle == 0) begin
      fail($sformatf("cannot open %s", path));
      return;
    end
    while ($fscanf(handle, "%s", name) == 1) begin
      for (int code = 0; code < 8; code++) begin
        count = $fscanf(handle, "%f", value);
        if (count != 1) begin
          fail($sformatf("garbled level of %s at code %0d", name, code));
          $fclose(handle);
          return;
        end
        corner_level[corner_count * 8 + code] = value;
      end
      if (corner_count == MAX_CORNERS) begin
        fail($sformatf("more than %0d corners in %s", MAX_CORNERS, path));
        break;
      end
      corners[corner_count++] = name;
    end
    $fclose(handle);
    if (corner_count == 0) fail($sformatf("no levels in %s", path));
  endtask

  task automatic use_levels(input string corner);
    int found = -1;
    for (int k = 0; k < corner_count; k++) if (corners[k] == corner) found = k;
    if (found < 0) fail({"no levels of corner ", corner});
    else for (int code = 0; code < 8; code++) level[code] = corner_level[found * 8 + code];
  endtask

  function automatic int highest_code();
    int code = 0;
    for (int k = 1; k < 8; k++) if (level[k] > level[code]) code = k;
    return code;
  endfunction

  function automatic int lowest_code();
    int code = 0;
    for (int k = 1; k < 8; k++) if (level[k] < level[code]) code = k;
    return code;
  endfunction

  // EN falling at one point of a search, then a fresh search.
  task automatic abort_at(input int point);
    logic [2:0] previous;
    int gated_edges;
    case_name = {"EN falling ", abort_points[point]};
    previous = NOTCH;

    // Take levels whose search would move the code, so that a kept result is seen.
    for (int k = 0; k < corner_count; k++) begin
      use_levels(corners[k]);
      predict();
      if (predicted_best != previous) break;
    end
    if (predicted_best == previous) fail("every corner's levels keep the present code");
    fork
      pulse_search();
    join_none
    case (point)
      0: @(posedge SENSE_EN);
      1: @(posedge SAMPLE);
      2: repeat (3) @(posedge STROBE);
      3: @(posedge ATTEN);
      4: begin
        @(posedge ATTEN);
        repeat (2) @(posedge STROBE);
      end
      default: fail("unknown point");
    endcase
    #1 EN = 1'b0;
    cycles(5);
    check_idle(previous, "4 cycles after EN fell");
    if (DONE !== 1'b0) fail("DONE high after an aborted search");
    if (FOUND !== 1'b0) fail("FOUND high after an aborted search");
    cycles(10);
    gated_edges = 0;
    fork
      begin
        repeat (20) @(posedge dut.gated_clock) gated_edges++;
      end
      cycles(20);
    join_any
    disable fork;
    if (gated_edges != 0) fail($sformatf("the gated clock ran %0d edges with EN low", gated_edges));
    check_idle(previous, "with EN low");
    $display("logic: %s: code %0d kept, controls low, DONE low, clock gated", case_name, NOTCH);
    power_up();
    whole_search({"search after EN fell ", abort_points[point]}, 1'b1);
  endtask

  initial begin
    logic [2:0] previous;
    int low, neighbour;

    read_levels();
    if (corner_count == 0) begin
      $display("logic.failures = %0d", failures);
      $finish(0);
    end

    // reset and wake-up
    case_name = "reset";
    RSTN = 1'b0;
    cycles(3);
    RSTN = 1'b1;
    cycles(3);
    power_up();

    // every corner, the TRIM pins at the worst code, offsets of both signs
    for (int index = 0; index < corner_count; index++) begin
      use_levels(corners[index]);
      foreach (offset_db_list[k]) begin
        offset_db = offset_db_list[k];
        reset_pulse();
        TRIM = 3'(highest_code());
        cycles(3);
        power_up();
        whole_search($sformatf("%s, offset %+.2f dB", corners[index], offset_db), offset_db < 0.3 && offset_db > -0.3);
      end
    end
    offset_db = 0.0;

    // ATTEN at both ends of its range
    use_levels("tt");
    foreach (atten_list[k]) begin
      atten_db = atten_list[k];
      TRIM = 3'(highest_code());
      reset_pulse();
      power_up();
      whole_search($sformatf("tt, ATTEN %.0f dB", atten_db), 1'b1);
    end
    atten_db = 5.0;

    // exact tie of the two lowest codes
    use_levels("tt");
    begin
      low = lowest_code();
      neighbour = (low == 7) ? 6 : low + 1;
      level[neighbour] = level[low];
      foreach (offset_db_list[k]) begin
        offset_db = offset_db_list[k];
        whole_search($sformatf("tie of codes %0d and %0d, offset %+.2f dB", low, neighbour, offset_db),
                     offset_db < 0.3 && offset_db > -0.3);
      end
    end
    offset_db = 0.0;

    // lowest level at either end of the range
    for (int code = 0; code < 8; code++) level[code] = -20.0 - 2.0 * code;
    whole_search("lowest at code 7", 1'b1);
    for (int code = 0; code < 8; code++) level[code] = -34.0 + 2.0 * code;
    whole_search("lowest at code 0", 1'b1);

    // no tone after a search that succeeded, then from the TRIM pins
    use_levels("tt");
    whole_search("tt before the tone-free searches", 1'b1);
    foreach (offset_db_list[k]) begin
      offset_db = offset_db_list[k];
      for (int code = 0; code < 8; code++) level[code] = -40.0;
      whole_search($sformatf("no tone after a search, offset %+.2f dB", offset_db), 1'b0);
      for (int code = 0; code < 8; code++) level[code] = -40.0 + 0.05 * ((code * 3) % 5);
      whole_search($sformatf("no tone with 0.2 dB of ripple, offset %+.2f dB", offset_db), 1'b0);
    end
    reset_pulse();
    TRIM = 3'd3;
    power_up();
    for (int code = 0; code < 8; code++) level[code] = -40.0;
    offset_db = -0.3;
    whole_search("no tone from the TRIM pins, offset -0.30 dB", 1'b0);
    offset_db = 0.0;

    // a second search after a first, on other levels
    use_levels(corners[0]);
    whole_search($sformatf("first search on %s", corners[0]), 1'b1);
    use_levels(corners[corner_count - 1]);
    whole_search($sformatf("second search on %s", corners[corner_count - 1]), 1'b1);

    // EN falling during the wake-up count and at points of a search
    case_name = "EN falling during the wake-up count";
    enable_again(10, 20);
    enable_again(10, 30);
    previous = NOTCH;
    pulse_search();
    cycles(20);
    if (SENSE_EN !== 1'b0) fail("a search started 30 cycles after EN rose, the count did not restart");
    cycles(10);
    foreach (abort_points[k]) abort_at(k);

    // SEARCH before the wake-up count, and held high across its end
    case_name = "SEARCH before the wake-up count";
    use_levels("tt");
    enable_again(10, 20);
    previous = NOTCH;
    pulse_search();
    cycles(100);
    check_idle(previous, "after an early SEARCH edge");
    if (DONE !== 1'b1) fail("DONE fell after an early SEARCH edge");
    enable_again(10, 20);
    SEARCH = 1'b1;
    cycles(100);
    SEARCH = 1'b0;
    check_idle(previous, "with SEARCH held high across the count");
    cycles(5);
    $display("logic: SEARCH edges before the wake-up count ignored, code %0d", NOTCH);
    whole_search("search after the early edges", 1'b1);

    // AUTO low
    case_name = "AUTO low";
    previous = NOTCH;
    TRIM = previous ^ 3'd5;
    AUTO = 1'b0;
    cycles(2);
    check_idle(TRIM, "AUTO low after a search");
    pulse_search();
    cycles(100);
    check_idle(TRIM, "a SEARCH edge with AUTO low");
    TRIM = 3'd6;
    #1 if (NOTCH !== 3'd6) fail("the TRIM pins do not reach the code with AUTO low");
    AUTO = 1'b1;
    #1 if (NOTCH !== previous) fail("AUTO high does not restore the searched code");
    $display("logic: AUTO low gives the TRIM pins, AUTO high the searched code %0d", NOTCH);

    // reset during a search
    case_name = "reset during a search";
    reset_pulse();
    TRIM = 3'd2;
    power_up();
    use_levels("tt");
    fork
      pulse_search();
    join_none
    repeat (3) @(posedge STROBE);
    #1 RSTN = 1'b0;
    #1;
    check_idle(TRIM, "in reset");
    if (DONE !== 1'b0 || FOUND !== 1'b0 || LIMIT !== 1'b0) fail("DONE, FOUND or LIMIT high in reset");
    cycles(3);
    RSTN = 1'b1;
    cycles(5);
    check_idle(TRIM, "after reset");
    power_up();
    whole_search("search after a reset", 1'b1);

    $display("logic: bench ended at %.0f ns", $realtime);
    $display("logic.failures = %0d", failures);
    $finish(0);
  end

endmodule

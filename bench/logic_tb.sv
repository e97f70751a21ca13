`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD_NS = 20.0;
  localparam real READY_NS = 64000.0;
  localparam real TRIM_COLD_C = -20.0;
  localparam real TRIM_HOT_C = 70.0;
  localparam real ROOM_C = 27.0;
  localparam real LIMIT_C = 2.0;  // temperature error after the two-point trim
  localparam real ONE_POINT_LIMIT_C = 3.0;  // after the one-point trim at 27 C
  localparam int LATENCY = 4;  // rising edges from the words to their reading
  localparam int SEED = 20240;
  localparam real CLOCK_TO_OUTPUT_NS = 2.0;  // of the MCU register that drives enable
  localparam real EN_LOW_NS = 1000.0;  // shortest time en stays low once it falls

  // Stand-ins for the front end's ok, which is not simulated here.
  localparam real OK_FALL_NS = 200.0;
  localparam real OK_WAKE_NS = 3000.0;
  localparam real OFF_NS = 5000.0;

  // DEVICE AND MODEL
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [11:0] code = '0;
  logic [15:0] gain = '0;
  logic signed [15:0] offset = '0;
  logic one_point = 1'b0;
  logic enable = 1'b0;
  logic ok = 1'b0;
  logic signed [15:0] temperature;
  logic ready;
  logic en;

  real temp_c = 27.0;
  real vdd = 1.8;
  real vptat, vref;

  hueptat_trim dut (.*);
  hueptat_model model (.temp_c, .vdd, .en, .vptat, .vref);

  always #(PERIOD_NS / 2) clk = ~clk;

  `include "hueptat_trim_constants.svh"

  // BOOKKEEPING
  int failures = 0;
  int checks = 0;
  int high_saturated = 0;
  int low_saturated = 0;
  real worst_error_c[2] = '{0.0, 0.0};  // two-point, one-point
  real worst_error_at_c[2] = '{0.0, 0.0};
  real worst_error_vdd_v[2] = '{0.0, 0.0};

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // REFERENCE ARITHMETIC
  // Computed in reals from the words and the datasheet's formula, never from the logic's own
  // expression. Every product here is exact in a real.
  function automatic real correction(input real code_word);
    return real'(CURVATURE) * (code_word - real'(TRIM_CODE_COLD)) * (code_word - real'(TRIM_CODE_HOT))
           / (2.0 ** CURVATURE_SHIFT);
  endfunction

  function automatic real unsaturated(input real gain_word, input real code_word, input real offset_word,
                                      input logic mode);
    real used_gain;
    used_gain = mode ? real'(DESIGN_GAIN) : gain_word;
    return $floor(used_gain * code_word / 4096.0) + offset_word + $floor(correction(code_word));
  endfunction

  function automatic real expected_reading(input real gain_word, input real code_word, input real offset_word,
                                           input logic mode);
    real value;
    value = unsaturated(gain_word, code_word, offset_word, mode);
    if (value > 32767.0) value = 32767.0;
    if (value < -32768.0) value = -32768.0;
    return value;
  endfunction

  // ADC
  function automatic int adc_code(input real input_v, input real reference_v);
    real ratio;
    ratio = $floor(4096.0 * input_v / reference_v);
    if (ratio < 0.0) return 0;
    if (ratio > 4095.0) return 4095;
    return int'(ratio);
  endfunction

  task automatic read_model(input real at_c, input real supply_v, output int result);
    temp_c = at_c;
    vdd = supply_v;
    #1;
    if (vref == 0.0) fail("a reading of the model while it is off");
    result = adc_code(vptat, vref);
  endtask

  // ONE READING
  // Inputs change on the falling edge, and the result is LATENCY rising edges later.
  task automatic apply(input int code_word, input int gain_word, input int offset_word, input logic mode,
                       output int reading);
    @(negedge clk);
    code = 12'(code_word);
    gain = 16'(gain_word);
    offset = 16'(offset_word);
    one_point = mode;
    repeat (LATENCY) @(posedge clk);
    @(negedge clk);
    reading = int'(temperature);
  endtask

  task automatic check_word(input int code_word, input int gain_word, input int offset_word, input logic mode);
    int reading;
    real expected, raw;
    apply(code_word, gain_word, offset_word, mode, reading);
    expected = expected_reading(real'(gain_word), real'(code_word), real'(offset_word), mode);
    raw = unsaturated(real'(gain_word), real'(code_word), real'(offset_word), mode);
    checks++;
    if (raw >= 32768.0) high_saturated++;
    if (raw < -32768.0) low_saturated++;
    if (real'(reading) != expected)
      fail($sformatf("code %0d gain %0d offset %0d mode %b reads %0d, expected %0.0f",
                     code_word, gain_word, offset_word, mode, reading, expected));
  endtask

  // TRIM
  int code_cold, code_hot, code_room;
  int trim_gain, trim_offset, room_offset;

  // The MCU's own calculation in 1/16 C. The targets at the trim points are less the fixed
  // correction, and one count is added to the offset because the logic truncates both the
  // shifted product and the correction.
  task automatic trim(input real supply_v);
    real target_cold, target_hot;
    read_model(TRIM_COLD_C, supply_v, code_cold);
    read_model(TRIM_HOT_C, supply_v, code_hot);
    target_cold = 16.0 * TRIM_COLD_C - correction(real'(code_cold));
    target_hot = 16.0 * TRIM_HOT_C - correction(real'(code_hot));
    trim_gain = int'($floor(4096.0 * (target_hot - target_cold) / real'(code_hot - code_cold) + 0.5));
    trim_offset = int'($floor(target_cold - real'(trim_gain) * real'(code_cold) / 4096.0 + 1.5));
    $display("trim codes %0d at %0.0f C and %0d at %0.0f C, gain %0d, offset %0d",
             code_cold, TRIM_COLD_C, code_hot, TRIM_HOT_C, trim_gain, trim_offset);
  endtask

  // One reading at 27 C, with the design gain and the same correction.
  task automatic trim_one_point(input real supply_v);
    read_model(ROOM_C, supply_v, code_room);
    room_offset = int'($floor(16.0 * ROOM_C - real'(DESIGN_GAIN) * real'(code_room) / 4096.0
                              - correction(real'(code_room)) + 1.5));
    $display("one-point code %0d at %0.0f C, offset %0d", code_room, ROOM_C, room_offset);
  endtask

  task automatic check_temperature(input real at_c, input real supply_v, input logic mode);
    int code_word, reading, gain_word, offset_word;
    real expected, error_c, limit_c;
    read_model(at_c, supply_v, code_word);
    gain_word = mode ? random_below(65536) : trim_gain;  // ignored in the one-point mode
    offset_word = mode ? room_offset : trim_offset;
    limit_c = mode ? ONE_POINT_LIMIT_C : LIMIT_C;
    apply(code_word, gain_word, offset_word, mode, reading);
    expected = expected_reading(real'(gain_word), real'(code_word), real'(offset_word), mode);
    checks++;
    if (real'(reading) != expected)
      fail($sformatf("%0.1f C code %0d mode %b reads %0d, expected %0.0f", at_c, code_word, mode, reading,
                     expected));
    error_c = real'(reading) / 16.0 - at_c;
    if (error_c < 0.0) error_c = -error_c;
    if (error_c > worst_error_c[mode]) begin
      worst_error_c[mode] = error_c;
      worst_error_at_c[mode] = at_c;
      worst_error_vdd_v[mode] = supply_v;
    end
    checks++;
    if (error_c > limit_c)
      fail($sformatf("%0.1f C at %0.2f V, mode %b, reads %0.3f C", at_c, supply_v, mode, real'(reading) / 16.0));
  endtask

  // READY
  real ok_rise_ns, ok_fall_ns, ready_rise_ns, ready_fall_ns;
  real ok_rise_edge_ns = 0.0;
  int ready_rises = 0;

  always @(posedge ready) begin
    ready_rise_ns = $realtime;
    ready_rises++;
  end
  always @(negedge ready) ready_fall_ns = $realtime;

  // ok changes away from the clock edges, as an asynchronous input would.
  task automatic set_ok(input logic level);
    @(posedge clk);
    if (level) ok_rise_edge_ns = $realtime;
    #(PERIOD_NS * 0.37);
    ok = level;
    if (level) ok_rise_ns = $realtime;
    else ok_fall_ns = $realtime;
  endtask

  // The synchroniser takes one to two clock periods after ok rises, and ready follows
  // exactly 3200 periods after the synchronised ok.
  task automatic expect_ready_after(input real start_ns, input string what);
    real earliest_ns, latest_ns;
    earliest_ns = start_ns + READY_NS + PERIOD_NS;
    latest_ns = start_ns + READY_NS + 2.0 * PERIOD_NS;
    ready_rise_ns = -1.0;
    while ($realtime < latest_ns + PERIOD_NS && ready_rise_ns < 0.0) @(posedge clk or posedge ready);
    checks++;
    if (ready_rise_ns < earliest_ns || ready_rise_ns > latest_ns)
      fail($sformatf("%s: ready rose %0.1f ns after its start, expected %0.1f to %0.1f ns", what,
                     ready_rise_ns - start_ns, earliest_ns - start_ns, latest_ns - start_ns));
    else
      $display("%s: ready rose %0.1f ns after its start", what, ready_rise_ns - start_ns);
  endtask

  task automatic expect_ready_held(input logic level, input real time_ns, input string what);
    real end_ns;
    end_ns = $realtime + time_ns;
    checks++;
    while ($realtime < end_ns) begin
      @(negedge clk);
      if (ready !== level) begin
        fail($sformatf("%s: ready is %b", what, ready));
        break;
      end
    end
  endtask

  task automatic expect_ready_fall(input string what);
    real latest_ns;
    latest_ns = ok_fall_ns + 3.0 * PERIOD_NS;
    ready_fall_ns = -1.0;
    while ($realtime < latest_ns + PERIOD_NS && ready_fall_ns < 0.0) @(posedge clk or negedge ready);
    checks++;
    if (ready_fall_ns < 0.0 || ready_fall_ns > latest_ns)
      fail($sformatf("%s: ready did not fall within three periods of ok", what));
  endtask

  // ENABLE
  real enable_rise_edge_ns = 0.0;
  real enable_fall_edge_ns = 0.0;
  real en_rise_ns = 0.0;
  real en_fall_ns = 0.0;
  real en_low_min_ns = 1.0e9;
  int en_rises = 0;

  // Every rise of en, in the sequence or not, must come at least EN_LOW_NS after its fall.
  always @(posedge en) begin
    real low_ns;
    en_rise_ns = $realtime;
    low_ns = en_rise_ns - en_fall_ns;
    en_rises++;
    if (low_ns < en_low_min_ns) en_low_min_ns = low_ns;
    checks++;
    if (low_ns < EN_LOW_NS) fail($sformatf("en rose after only %0.1f ns low", low_ns));
  end

  always @(negedge en) en_fall_ns = $realtime;

  // An edge already past means that an output moved at the wrong time, so the sequence goes on
  // with a failure rather than stopping.
  task automatic wait_for_edge(input real edge_ns);
    while ($realtime < edge_ns) @(posedge clk);
    if ($realtime != edge_ns) fail($sformatf("the sequence missed the edge at %0.1f ns", edge_ns));
  endtask

  // enable is an MCU register, so it changes just after the edge that launches it.
  task automatic launch_enable(input logic level, input real edge_ns);
    wait_for_edge(edge_ns);
    #(CLOCK_TO_OUTPUT_NS);
    enable = level;
    if (level) enable_rise_edge_ns = edge_ns;
    else enable_fall_edge_ns = edge_ns;
  endtask

  task automatic set_enable(input logic level);
    @(posedge clk);
    launch_enable(level, $realtime);
  endtask

  // ready is due 3200 periods after the later of the edge that raises en and the edge that
  // raises the synchronised ok, the second edge after ok rises. Called once en has risen.
  function automatic real ready_due_ns();
    real ok_synchronised_ns;
    ok_synchronised_ns = ok_rise_edge_ns + 2.0 * PERIOD_NS;
    return (en_rise_ns > ok_synchronised_ns ? en_rise_ns : ok_synchronised_ns) + READY_NS;
  endfunction

  // en rises at the first edge that sees enable high and comes at least EN_LOW_NS after
  // low_from_ns, the edge on which en fell or the last edge in reset.
  task automatic expect_en_rise(input real low_from_ns, input string what);
    real due_ns;
    due_ns = low_from_ns + EN_LOW_NS;
    if (enable_rise_edge_ns + PERIOD_NS > due_ns) due_ns = enable_rise_edge_ns + PERIOD_NS;
    wait_for_edge(due_ns);
    @(negedge clk);
    checks++;
    if (en !== 1'b1 || en_rise_ns != due_ns) begin
      fail($sformatf("%s: en is %b and rose at %0.1f ns, expected at %0.1f ns", what, en, en_rise_ns, due_ns));
      // Wait a while for a late en, so that the checks that follow count from its own rise.
      for (int edge_count = 0; edge_count < 1000 && en !== 1'b1; edge_count++) @(negedge clk);
    end
  endtask

  task automatic restart_ready_record;
    ready_rises = 0;
    ready_rise_ns = -1.0;
  endtask

  task automatic expect_ready_at(input real due_ns, input string what);
    wait_for_edge(due_ns);
    @(negedge clk);
    checks++;
    if (ready_rises != 1 || ready_rise_ns != due_ns)
      fail($sformatf("%s: ready rose %0d times, last at %0.1f ns, expected once at %0.1f ns", what,
                     ready_rises, ready_rise_ns, due_ns));
    else
      $display("%s: ready rose %0.1f ns after en and %0.1f ns after ok", what,
               ready_rise_ns - en_rise_ns, ready_rise_ns - ok_rise_ns);
  endtask

  // After enable falls, en and ready fall at the next edge, and ready has risen in the run
  // only if it was due before that edge.
  task automatic expect_power_down(input real due_ns, input string what);
    real first_low_ns;
    first_low_ns = enable_fall_edge_ns + PERIOD_NS;
    wait_for_edge(first_low_ns);
    @(negedge clk);
    checks++;
    if (en_fall_ns != first_low_ns)
      fail($sformatf("%s: en fell at %0.1f ns, expected %0.1f ns", what, en_fall_ns, first_low_ns));
    checks++;
    if (due_ns < first_low_ns) begin
      if (ready_rises != 1 || ready_rise_ns != due_ns || ready_fall_ns != first_low_ns)
        fail($sformatf("%s: ready rose %0d times, last at %0.1f ns, and fell at %0.1f ns", what,
                       ready_rises, ready_rise_ns, ready_fall_ns));
    end else if (ready_rises != 0) begin
      fail($sformatf("%s: ready rose at %0.1f ns, before it was due", what, ready_rise_ns));
    end
    restart_ready_record();
  endtask

  // WAKE-UP
  // The front end's ok follows en down and, a few microseconds after en, back up.
  task automatic power_cycle(input string what, output real due_ns);
    #(OK_FALL_NS);
    set_ok(1'b0);
    expect_ready_held(1'b0, OFF_NS, what);
    checks++;
    if (ready_rises != 0) fail($sformatf("%s: ready rose while off", what));
    restart_ready_record();
    set_enable(1'b1);
    wait_for_edge(enable_rise_edge_ns + PERIOD_NS);
    @(negedge clk);
    checks++;
    if (en_rise_ns != enable_rise_edge_ns + PERIOD_NS)
      fail($sformatf("%s: en rose at %0.1f ns, not one edge after enable", what, en_rise_ns));
    #(OK_WAKE_NS);
    set_ok(1'b1);
    due_ns = ready_due_ns();
  endtask

  // DROPS OF ENABLE
  // One drop from ready high. With ok following en, the stand-in ok falls after en and rises
  // again after en returns, as the front end's would. With ok held high, ready still has to
  // wait the whole count after en rises.
  task automatic drop_enable(input int low_cycles, input logic ok_follows);
    string what, ok_state;
    if (ok_follows) ok_state = "following en";
    else ok_state = "held high";
    what = $sformatf("enable low for %0d cycles, ok %s", low_cycles, ok_state);
    set_enable(1'b0);
    fork
      launch_enable(1'b1, enable_fall_edge_ns + real'(low_cycles) * PERIOD_NS);
      expect_power_down(ready_rise_ns, what);
      if (ok_follows) begin
        #(PERIOD_NS + OK_FALL_NS);
        set_ok(1'b0);
      end
    join
    expect_en_rise(en_fall_ns, what);
    if (ok_follows) begin
      #(OK_WAKE_NS);
      set_ok(1'b1);
    end
    expect_ready_at(ready_due_ns(), what);
  endtask

  // POWER-DOWN MONITOR
  // Read three quarters into every period, after every input of the bench has moved. en
  // must be low in reset and after an edge that saw enable low, and otherwise high if it
  // was high or has been low for EN_LOW_NS, counted from the edge on which it fell or the
  // last edge in reset. ready must never be high while en or the enable of the last edge
  // is low.
  logic enable_at_edge = 1'b0;
  logic running_at_edge = 1'b0;
  logic en_expected = 1'b0;
  real low_from_ns = 0.0;
  int monitored_edges = 0;

  always @(posedge clk) begin
    enable_at_edge = enable;
    running_at_edge = rst_n;
    if (rst_n !== 1'b1 || enable !== 1'b1) en_expected = 1'b0;
    else if (en === 1'b1) en_expected = 1'b1;
    else en_expected = $realtime - low_from_ns >= EN_LOW_NS;
    if (rst_n !== 1'b1 || en === 1'b1) low_from_ns = $realtime;
    #(PERIOD_NS * 0.75);
    monitored_edges++;
    if (!rst_n || !running_at_edge) begin
      if (en !== 1'b0) fail($sformatf("en is %b in reset", en));
    end else if (en !== en_expected) begin
      fail($sformatf("en is %b after an edge with enable %b, %0.1f ns after en fell", en, enable_at_edge,
                     $realtime - en_fall_ns));
    end
    if (ready !== 1'b0 && (en !== 1'b1 || enable_at_edge !== 1'b1))
      fail($sformatf("ready is %b with en %b and enable %b at the last edge", ready, en, enable_at_edge));
    if (en !== 1'b1 && (vptat != 0.0 || vref != 0.0))
      fail($sformatf("the model reads %0.4f V and %0.4f V with en %b", vptat, vref, en));
    if (ready === 1'b1 && vref == 0.0) fail("ready is high while the model's vref is 0 V");
  end

  // RANDOM WORDS
  int seed = SEED;

  function automatic int random_below(input int limit);
    return int'($unsigned($random(seed)) % limit);
  endfunction

  // SEQUENCE
  int reading;
  int codes[9] = '{0, 1, 1410, 1798, 2162, 4095, TRIM_CODE_COLD, TRIM_CODE_HOT,
                   (TRIM_CODE_COLD + TRIM_CODE_HOT) / 2};
  int gains[3] = '{0, 1, 65535};
  int offsets[5] = '{-32768, -1, 0, 1, 32767};
  int cycles_before_due[9] = '{3200, 3199, 3000, 1600, 2, 1, 0, -1, -200};
  int brief_drop_before_due[5] = '{3100, 1600, 1, 0, -1};
  int brief_drop_cycles[5] = '{1, 2, 1, 3, 1};
  int drop_cycles[8] = '{1, 2, 3, 25, 49, 50, 51, 100};
  real due_ns;

  initial begin

    // reset, inputs known and ok low
    repeat (3) @(posedge clk);
    checks++;
    if (temperature !== 16'sd0 || ready !== 1'b0 || en !== 1'b0) fail("outputs not cleared in reset");

    // enable moves in reset and is high at the release
    set_enable(1'b1);
    repeat (2) @(posedge clk);
    set_enable(1'b0);
    set_enable(1'b1);
    @(negedge clk);
    checks++;
    if (en !== 1'b0) fail("en follows enable in reset");
    rst_n = 1'b1;
    expect_en_rise($realtime - PERIOD_NS / 2.0, "release");

    // The model's outputs are 0 V until its wake-up time has passed, so the MCU's trim
    // readings wait for vref.
    while (vref == 0.0 && $realtime < en_rise_ns + 10.0 * READY_NS) @(negedge clk);
    $display("model_wake_up_us = %0.3f", ($realtime - en_rise_ns) / 1000.0);

    // trim and the listed codes in both modes
    trim(1.8);
    trim_one_point(1.8);
    foreach (codes[i]) begin
      check_word(codes[i], trim_gain, trim_offset, 1'b0);
      check_word(codes[i], trim_gain, room_offset, 1'b1);
    end
    apply(code_cold, trim_gain, trim_offset, 1'b0, reading);
    checks++;
    if (reading < int'(16.0 * TRIM_COLD_C) - 1 || reading > int'(16.0 * TRIM_COLD_C) + 1)
      fail($sformatf("cold trim point reads %0d", reading));
    apply(code_hot, trim_gain, trim_offset, 1'b0, reading);
    checks++;
    if (reading < int'(16.0 * TRIM_HOT_C) - 1 || reading > int'(16.0 * TRIM_HOT_C) + 1)
      fail($sformatf("hot trim point reads %0d", reading));
    apply(code_room, 0, room_offset, 1'b1, reading);
    checks++;
    if (reading < int'(16.0 * ROOM_C) - 1 || reading > int'(16.0 * ROOM_C) + 1)
      fail($sformatf("one-point trim point reads %0d", reading));

    // extreme words in both modes, saturation both ways
    for (int mode = 0; mode < 2; mode++)
      foreach (codes[i])
        foreach (gains[j])
          foreach (offsets[k]) check_word(codes[i], gains[j], offsets[k], 1'(mode));
    check_word(4095, 65535, 32767, 1'b0);
    check_word(4095, 65535, -32768, 1'b0);
    check_word(2048, 65535, 0, 1'b0);
    check_word(4095, 32768, 0, 1'b0);
    check_word(4095, 32776, 0, 1'b0);
    check_word(0, 0, -32768, 1'b0);
    check_word((TRIM_CODE_COLD + TRIM_CODE_HOT) / 2, 0, -32768, 1'b0);
    check_word(4095, 0, 32767, 1'b1);
    check_word(0, 65535, -32768, 1'b1);
    checks++;
    if (high_saturated == 0 || low_saturated == 0) fail("saturation not reached at both ends");

    // random words, fixed seed
    repeat (400)
      check_word(random_below(4096), random_below(65536), random_below(65536) - 32768, 1'(random_below(2)));

    // readings against the true temperature in both modes
    for (int mode = 0; mode < 2; mode++)
      for (int supply = 0; supply < 3; supply++)
        for (int at_c = -40; at_c <= 85; at_c++)
          check_temperature(real'(at_c), 1.62 + 0.18 * supply, 1'(mode));

    // new words every clock
    begin
      int codes_sent[$], gains_sent[$], offsets_sent[$], modes_sent[$];
      for (int cycle = 0; cycle < 200; cycle++) begin
        @(negedge clk);
        if (cycle >= LATENCY) begin
          checks++;
          if (real'(temperature) != expected_reading(real'(gains_sent[0]), real'(codes_sent[0]),
                                                     real'(offsets_sent[0]), 1'(modes_sent[0])))
            fail($sformatf("streamed code %0d gain %0d offset %0d mode %0d reads %0d", codes_sent[0],
                           gains_sent[0], offsets_sent[0], modes_sent[0], temperature));
          void'(codes_sent.pop_front());
          void'(gains_sent.pop_front());
          void'(offsets_sent.pop_front());
          void'(modes_sent.pop_front());
        end
        codes_sent.push_back(random_below(4096));
        gains_sent.push_back(random_below(65536));
        offsets_sent.push_back(random_below(65536) - 32768);
        modes_sent.push_back(random_below(2));
        code = 12'(codes_sent[$]);
        gain = 16'(gains_sent[$]);
        offset = 16'(offsets_sent[$]);
        one_point = 1'(modes_sent[$]);
      end
    end

    // ready waits for ok
    expect_ready_held(1'b0, 100000.0, "ok still low");
    set_ok(1'b1);
    expect_ready_after(ok_rise_ns, "first ok");
    expect_ready_held(1'b1, 100000.0, "ok held high");

    // ok drops and returns
    set_ok(1'b0);
    expect_ready_fall("ok dropped");
    expect_ready_held(1'b0, 1000.0, "ok low");
    set_ok(1'b1);
    expect_ready_after(ok_rise_ns, "ok back");

    // ok drops before ready, so the count starts again
    set_ok(1'b0);
    expect_ready_fall("second drop");
    #2000;
    set_ok(1'b1);
    #40000;
    set_ok(1'b0);
    #300;
    set_ok(1'b1);
    expect_ready_held(1'b0, READY_NS - 4.0 * PERIOD_NS, "count restarted");
    expect_ready_after(ok_rise_ns, "after the short drop");

    // reset in operation clears every output at once, and enable moves in it
    check_word(1798, trim_gain, trim_offset, 1'b0);
    checks++;
    if (temperature === 16'sd0 || ready !== 1'b1) fail("nothing for the reset to clear");
    #3;
    rst_n = 1'b0;
    #1;
    checks++;
    if (temperature !== 16'sd0 || ready !== 1'b0 || en !== 1'b0)
      fail($sformatf("reset leaves temperature %0d, ready %b and en %b", temperature, ready, en));
    set_enable(1'b0);
    set_enable(1'b1);
    repeat (2) @(posedge clk);
    @(negedge clk);
    restart_ready_record();
    rst_n = 1'b1;
    expect_en_rise($realtime - PERIOD_NS / 2.0, "release in operation");
    expect_ready_at(ready_due_ns(), "after reset with ok high");

    // enable falls with ready high and ok held high, and ready waits for the whole count
    set_enable(1'b0);
    expect_power_down(ready_rise_ns, "enable low with ready high");
    expect_ready_held(1'b0, READY_NS + 10.0 * PERIOD_NS, "enable low with ok high");
    restart_ready_record();
    set_enable(1'b1);
    expect_en_rise(en_fall_ns, "enable back with ok high");
    expect_ready_at(ready_due_ns(), "enable back with ok high");

    // enable falls at each phase of the count, and ok follows en
    set_enable(1'b0);
    expect_power_down(ready_rise_ns, "off from ready high");
    power_cycle("off from ready high", due_ns);
    foreach (cycles_before_due[i]) begin
      string what;
      what = $sformatf("enable low %0d cycles before ready", cycles_before_due[i]);
      launch_enable(1'b0, due_ns - real'(cycles_before_due[i] + 1) * PERIOD_NS);
      expect_power_down(due_ns, what);
      power_cycle(what, due_ns);
    end
    expect_ready_at(due_ns, "after the last power cycle");

    // brief drops of enable with ok held high
    set_enable(1'b0);
    expect_power_down(ready_rise_ns, "off before the brief drops");
    power_cycle("off before the brief drops", due_ns);
    foreach (brief_drop_before_due[i]) begin
      string what;
      what = $sformatf("enable low for %0d cycles, %0d cycles before ready", brief_drop_cycles[i],
                       brief_drop_before_due[i]);
      launch_enable(1'b0, due_ns - real'(brief_drop_before_due[i] + 1) * PERIOD_NS);
      fork
        launch_enable(1'b1, enable_fall_edge_ns + real'(brief_drop_cycles[i]) * PERIOD_NS);
        expect_power_down(due_ns, what);
      join
      expect_en_rise(en_fall_ns, what);
      due_ns = ready_due_ns();
    end
    expect_ready_at(due_ns, "after the brief drops");

    // enable low for less and more than the hold, with ok held high and with ok following en
    for (int follows = 0; follows < 2; follows++)
      foreach (drop_cycles[i]) drop_enable(drop_cycles[i], 1'(follows));

    // a second drop inside the hold, and en high for a single edge between two holds
    begin
      real start_ns, first_fall_ns, rise_edge_ns;
      set_enable(1'b0);
      start_ns = enable_fall_edge_ns;
      fork
        begin
          launch_enable(1'b1, start_ns + PERIOD_NS);
          launch_enable(1'b0, start_ns + 3.0 * PERIOD_NS);
          launch_enable(1'b1, start_ns + 10.0 * PERIOD_NS);
        end
        expect_power_down(ready_rise_ns, "two drops inside the hold");
      join
      first_fall_ns = en_fall_ns;
      rise_edge_ns = first_fall_ns + EN_LOW_NS;
      fork
        launch_enable(1'b0, rise_edge_ns);
        expect_en_rise(first_fall_ns, "two drops inside the hold");
      join
      @(negedge clk);
      checks++;
      if (en_fall_ns != rise_edge_ns + PERIOD_NS || ready_rises != 0)
        fail($sformatf("en high for one edge: en fell at %0.1f ns, expected %0.1f ns, and ready rose %0d times",
                       en_fall_ns, rise_edge_ns + PERIOD_NS, ready_rises));
      set_enable(1'b1);
      expect_en_rise(en_fall_ns, "en high for one edge");
      expect_ready_at(ready_due_ns(), "en high for one edge");
    end

    $display("checks = %0d", checks);
    $display("temp_error_c = %0.4f", worst_error_c[0]);
    $display("temp_error_at_c = %0.1f", worst_error_at_c[0]);
    $display("temp_error_vdd_v = %0.2f", worst_error_vdd_v[0]);
    $display("temp_error_1pt_c = %0.4f", worst_error_c[1]);
    $display("temp_error_1pt_at_c = %0.1f", worst_error_at_c[1]);
    $display("temp_error_1pt_vdd_v = %0.2f", worst_error_vdd_v[1]);
    $display("monitored_edges = %0d", monitored_edges);
    $display("en_rises = %0d", en_rises);
    if (en_rises == 0) fail("en never rose, so no low time was measured");
    else $display("en_low_min_ns = %0.3f", en_low_min_ns);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung sequence must not end quietly.
  initial begin
    #10ms;
    $fatal(1, "the sequence did not finish");
  end

endmodule

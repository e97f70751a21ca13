`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic [11:0] code = 'x;
  logic [15:0] gain = 'x;
  logic signed [15:0] offset = 'x;
  logic one_point = 1'bx;
  logic enable = 1'bx;
  logic ok = 1'bx;
  logic signed [15:0] temperature;
  logic ready;
  logic en;
  logic running = 1'b0;

  hueptat_trim dut (.*);

  always #10 if (running) clk = ~clk;

  int unknown_outputs = 0;
  int en_high = 0;

  // en must also be low at each point, since a known 1 would power the front end up.
  task automatic count_unknown(input string where);
    int found;
    found = 0;
    foreach (temperature[i]) if (temperature[i] !== 1'b0 && temperature[i] !== 1'b1) found++;
    if (ready !== 1'b0 && ready !== 1'b1) found++;
    if (en !== 1'b0 && en !== 1'b1) found++;
    if (found != 0)
      $display("%s: %0d unknown output bits (temperature %b, ready %b, en %b)", where, found, temperature, ready, en);
    unknown_outputs += found;
    if (en === 1'b1) begin
      $display("%s: en is high", where);
      en_high++;
    end
  endtask

  initial begin
    // ASYNCHRONOUS ASSERTION
    // Nothing has clocked yet and every input is unknown.
    #5 rst_n = 1'b0;
    #1 count_unknown("reset without a clock");

    // CLOCKED IN RESET
    running = 1'b1;
    repeat (4) @(posedge clk);
    #1 count_unknown("reset with the clock running");

    // RELEASE WITH KNOWN WORDS
    @(negedge clk);
    code = 12'd1798;
    gain = 16'd10647;
    offset = -16'sd4312;
    one_point = 1'b0;
    enable = 1'b0;
    ok = 1'b0;
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1 count_unknown("after release");

    if (en_high != 0) $fatal(1, "en is high in or after reset");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

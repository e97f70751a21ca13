// Power-down steps of the real-number model, printed one sample a line.
`timescale 1ns / 1ps
module model_wake_tb;

  real temp_c = 27.0;
  real vdd = 1.8;
  real vptat, vref;
  logic en = 1'b0;

  hueptat_model dut (.*);

  task automatic sample(input string what);
    $display("sample %s %0.3f %0.9e %0.9e", what, $realtime, vptat, vref);
  endtask

  initial begin
    #100 sample("off");
    en = 1'b1;
    #(dut.WAKE_US * 1000.0 - 1.0) sample("before");
    #2 sample("after");
    en = 1'b0;
    #1 sample("low");
    #500 en = 1'b1;
    #(dut.WAKE_US * 500.0) en = 1'b0;
    #10 en = 1'b1;
    #(dut.WAKE_US * 1000.0 - 1.0) sample("restarted");
    #2 sample("again");
    en = 1'bz;
    #1 sample("open");
    $finish;
  end

endmodule

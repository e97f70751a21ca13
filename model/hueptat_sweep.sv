// Temperature and supply sweep of the real-number model, printed one point a line.
`timescale 1ns / 1ps
module hueptat_sweep;

  real temp_c;
  real vdd;
  real vptat;
  real vref;
  real vdd_low;
  real vdd_high;
  real vdd_step;
  integer supplies;
  logic en = 1'b0;

  hueptat_model dut (.temp_c(temp_c), .vdd(vdd), .en(en), .vptat(vptat), .vref(vref));

  // SUPPLY GRID
  initial begin
    #1 en = 1'b1;
    #(dut.WAKE_US * 1000.0 + 1.0);
    if (!$value$plusargs("vdd_low=%f", vdd_low)) $fatal(1, "vdd_low is not given");
    if (!$value$plusargs("vdd_high=%f", vdd_high)) vdd_high = vdd_low;
    if (!$value$plusargs("vdd_step=%f", vdd_step)) vdd_step = 0.01;
    supplies = $rtoi((vdd_high - vdd_low) / vdd_step + 0.5) + 1;

    // TEMPERATURE SWEEP
    // -40 to 85 C in 1 C steps, counted in integers to keep the grid exact.
    for (integer s = 0; s < supplies; s = s + 1) begin
      for (integer k = -40; k <= 85; k = k + 1) begin
        vdd = vdd_low + s * vdd_step;
        temp_c = k;
        #1;
        $display("point %.4f %.1f %.9e %.9e %.9e %.9e %.9e %.9e", vdd, temp_c, vptat, vref,
                 dut.core, dut.vp, dut.vbg, dut.veb);
      end
    end
    $finish;
  end

endmodule

// Real-number model of the Hueptat VPTAT and VREF outputs.
`timescale 1ns / 1ps
module hueptat_model (
  input  real  temp_c,  // junction temperature, C
  input  real  vdd,     // supply, V
  input  logic en,      // power-down pin, high for on
  output real  vptat,   // V
  output real  vref     // V
);

  `include "hueptat_params.svh"

  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;  // V/K
  localparam real ZERO_C = 273.15;                    // K

  // OPERATING POINT
  real t;        // K from T0_C
  real dv;       // V from VDD0
  real kelvin;
  assign t = temp_c - T0_C;
  assign dv = vdd - VDD0;
  assign kelvin = temp_c + ZERO_C;

  // CORE
  // I0*R1 across R1. The t^2 term is the bow that MN0's moderate inversion puts on the
  // PTAT line.
  real core;
  assign core = CORE_0 + CORE_T * t + CORE_T2 * t * t
              + (CORE_S  + CORE_ST  * t + CORE_ST2  * t * t) * dv
              + (CORE_SS + CORE_SST * t + CORE_SST2 * t * t) * dv * dv;

  // PTAT BRANCH
  // Mirror ratio times R3/R1 of one resistor material, so only the mirror drifts.
  real ptat_gain;
  real vp;
  assign ptat_gain = PTAT_GAIN_0 + PTAT_GAIN_T * t + PTAT_GAIN_T2 * t * t
                   + (PTAT_GAIN_S  + PTAT_GAIN_ST  * t + PTAT_GAIN_ST2  * t * t) * dv
                   + (PTAT_GAIN_SS + PTAT_GAIN_SST * t + PTAT_GAIN_SST2 * t * t) * dv * dv;
  assign vp = ptat_gain * core;

  // REFERENCE BRANCH
  real ref_gain;
  real veb;
  real vbg;
  assign ref_gain = REF_GAIN_0 + REF_GAIN_T * t + REF_GAIN_T2 * t * t
                  + (REF_GAIN_S  + REF_GAIN_ST  * t + REF_GAIN_ST2  * t * t) * dv
                  + (REF_GAIN_SS + REF_GAIN_SST * t + REF_GAIN_SST2 * t * t) * dv * dv;
  assign veb = VEB_0 - VEB_SLOPE * t
             - VEB_ETA * BOLTZMANN_OVER_Q * kelvin * $ln(kelvin / (T0_C + ZERO_C))
             + (VEB_S  + VEB_ST  * t + VEB_ST2  * t * t) * dv
             + (VEB_SS + VEB_SST * t + VEB_SST2 * t * t) * dv * dv;
  assign vbg = ref_gain * core + veb;

  // BUFFERS
  real vptat_on;
  real vref_on;
  assign vptat_on = vp + PTAT_OFFSET_0 + PTAT_OFFSET_T * t + PTAT_OFFSET_T2 * t * t
               + (PTAT_OFFSET_S  + PTAT_OFFSET_ST  * t + PTAT_OFFSET_ST2  * t * t) * dv
               + (PTAT_OFFSET_SS + PTAT_OFFSET_SST * t + PTAT_OFFSET_SST2 * t * t) * dv * dv;
  assign vref_on = vbg + REF_OFFSET_0 + REF_OFFSET_T * t + REF_OFFSET_T2 * t * t
              + (REF_OFFSET_S  + REF_OFFSET_ST  * t + REF_OFFSET_ST2  * t * t) * dv
              + (REF_OFFSET_SS + REF_OFFSET_SST * t + REF_OFFSET_SST2 * t * t) * dv * dv;

  // POWER-DOWN
  // Both outputs sit at 0 V while en is low and take their values WAKE_US after it
  // rises. Each rise starts its own wait, and only the wait of the latest rise, with en
  // still high, wakes the outputs, so a short pulse low restarts the whole wake-up.
  // WAKE_US is the nominal wake-up of the corner, without mismatch. Under mismatch the
  // filters carry each buffer's offset, and the worst sample comes later.
  logic awake = 1'b0;
  realtime rose_at = 0.0;

  always @(en) begin
    awake = 1'b0;
    if (en === 1'b1) begin
      rose_at = $realtime;
      fork
        begin
          #(WAKE_US * 1000.0);
          if (en === 1'b1 && $realtime - rose_at >= WAKE_US * 1000.0 - 0.001) awake = 1'b1;
        end
      join_none
    end
  end

  assign vptat = awake ? vptat_on : 0.0;
  assign vref = awake ? vref_on : 0.0;

endmodule

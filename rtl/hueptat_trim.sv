// Trim of the sensor's ADC code into temperature, with the power-down flop, its hold and the ready timer.
module hueptat_trim (
  input  logic               clk,          // 50 MHz
  input  logic               rst_n,        // asserted asynchronously, released in step with clk
  input  logic        [11:0] code,
  input  logic        [15:0] gain,
  input  logic        [15:0] offset,       // two's complement
  input  logic               one_point,    // high: the design gain replaces the gain word
  input  logic               enable,       // MCU register, high for on
  input  logic               ok,           // from the analog start-up, asynchronous
  output logic        [15:0] temperature,  // two's complement, 1/16 C
  output logic               ready,
  output logic               en            // to the analog front end
);

  localparam int WAKE_UP_CYCLES = 3200;  // 64 us after ok, over the 50 us wake-up limit
  localparam int EN_LOW_CYCLES = 50;     // 1 us, the shortest time en may stay low

  `include "hueptat_trim_constants.svh"

  // WORDS
  // All words of one edge are held together, so that a reading never mixes old and new trim
  // words, and the gain is chosen here to keep the mode's multiplexer off the product's path.
  logic        [11:0] code_held;
  logic        [15:0] gain_held;
  logic signed [15:0] offset_held;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_held   <= '0;
      gain_held   <= '0;
      offset_held <= '0;
    end else begin
      code_held   <= code;
      gain_held   <= one_point ? 16'(DESIGN_GAIN) : gain;
      offset_held <= $signed(offset);
    end

  // PRODUCT AND CURVATURE
  // (code - cold)(code - hot) is taken as a quarter of (2 code - cold - hot)^2 - (hot - cold)^2,
  // since a square of the 13-bit distance costs about half of a general product. The sign of
  // the coefficient is folded in here, so that the correction multiplies by its magnitude,
  // whose few set bits make a short adder tree where a negative constant would not.
  localparam int CURVATURE_MAGNITUDE = CURVATURE < 0 ? -CURVATURE : CURVATURE;
  localparam int SPAN_SQUARED = (TRIM_CODE_HOT - TRIM_CODE_COLD) * (TRIM_CODE_HOT - TRIM_CODE_COLD);

  logic        [27:0] product;
  logic signed [26:0] curvature;  // 4 (code - cold)(code - hot), negated for a negative coefficient
  logic signed [15:0] offset_staged;
  logic signed [13:0] from_middle;
  logic        [12:0] distance;
  logic        [25:0] square;

  assign from_middle = $signed({1'b0, code_held, 1'b0}) - 14'(TRIM_CODE_COLD + TRIM_CODE_HOT);
  assign distance    = from_middle < 0 ? 13'(-from_middle) : 13'(from_middle);
  assign square      = 26'(distance) * 26'(distance);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      product        <= '0;
      curvature      <= '0;
      offset_staged  <= '0;
    end else begin
      product        <= 28'(gain_held) * 28'(code_held);
      curvature      <= CURVATURE < 0 ? 27'(SPAN_SQUARED) - $signed({1'b0, square})
                                      : $signed({1'b0, square}) - 27'(SPAN_SQUARED);
      offset_staged  <= offset_held;
    end

  // LINEAR PART AND CORRECTION
  // The shifted product is widened with zeros before it is made signed, so that the
  // offset is sign-extended and never zero-extended. The arithmetic shift floors the
  // correction, and its two extra places take out the factor of 4 in curvature.
  logic signed [17:0] sum;
  logic signed [17:0] linear;
  logic signed [40:0] scaled;
  logic signed [23:0] correction;

  assign sum    = $signed({2'b00, product[27:12]}) + 18'(offset_staged);
  assign scaled = 41'(curvature) * 41'(CURVATURE_MAGNITUDE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      linear     <= '0;
      correction <= '0;
    end else begin
      linear     <= sum;
      correction <= 24'(scaled >>> (CURVATURE_SHIFT + 2));
    end

  // SATURATION
  logic signed [24:0] total;

  assign total = 25'(linear) + 25'(correction);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)              temperature <= '0;
    else if (total > 32767)  temperature <= 16'sh7fff;
    else if (total < -32768) temperature <= 16'sh8000;
    else                     temperature <= total[15:0];

  // OK SYNCHRONISER
  logic ok_meta, ok_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {ok_sync, ok_meta} <= 2'b00;
    else        {ok_sync, ok_meta} <= {ok_meta, ok};

  // POWER-DOWN
  // en goes straight from a flop to the front end, so that it never glitches. Once en falls it
  // stays low for EN_LOW_CYCLES edges however briefly enable drops, so that the front end is
  // fully off before every wake-up. Reset empties the count, so the hold also runs after every
  // release.
  logic [5:0] low_count;  // edges since en fell, held at EN_LOW_CYCLES - 1
  logic       held_long_enough;

  assign held_long_enough = low_count == 6'(EN_LOW_CYCLES - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en        <= 1'b0;
      low_count <= '0;
    end else begin
      en <= enable && (en || held_long_enough);
      if (en)                     low_count <= '0;
      else if (!held_long_enough) low_count <= low_count + 6'd1;
    end

  // WAKE-UP TIMER
  // ready clears on the MCU's enable itself rather than on en, one edge sooner. The count also
  // waits for en, so that ready comes the whole count after en rises even if ok stayed high
  // through the hold.
  logic [11:0] wake_up_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wake_up_count <= '0;
      ready         <= 1'b0;
    end else if (!enable || !en || !ok_sync) begin
      wake_up_count <= '0;
      ready         <= 1'b0;
    end else if (wake_up_count == 12'(WAKE_UP_CYCLES - 1)) begin
      ready <= 1'b1;
    end else begin
      wake_up_count <= wake_up_count + 12'd1;
    end

endmodule

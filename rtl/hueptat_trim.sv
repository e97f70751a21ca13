// Trim of the sensor's ADC code into temperature, with the power-down flop and the ready timer.
module hueptat_trim (
  input  logic               clk,          // 50 MHz
  input  logic               rst_n,        // asserted asynchronously, released in step with clk
  input  logic        [11:0] code,
  input  logic        [15:0] gain,
  input  logic        [15:0] offset,       // two's complement
  input  logic               enable,       // MCU register, high for on
  input  logic               ok,           // from the analog start-up, asynchronous
  output logic        [15:0] temperature,  // two's complement, 1/16 C
  output logic               ready,
  output logic               en            // to the analog front end
);

  localparam int WAKE_UP_CYCLES = 3200;  // 64 us after ok, over the 50 us wake-up limit

  // PRODUCT
  // The offset is held beside the product, so that the words of one edge read out
  // together even where the MCU writes new trim words between two codes.
  logic        [27:0] product;
  logic signed [15:0] offset_held;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      product     <= '0;
      offset_held <= '0;
    end else begin
      product     <= 28'(gain) * 28'(code);
      offset_held <= $signed(offset);
    end

  // OFFSET AND SATURATION
  // The shifted product is widened with zeros before it is made signed, so that the
  // offset is sign-extended and never zero-extended.
  logic signed [17:0] sum;

  assign sum = $signed({2'b00, product[27:12]}) + 18'(offset_held);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)              temperature <= '0;
    else if (sum > 32767)    temperature <= 16'sh7fff;
    else if (sum < -32768)   temperature <= 16'sh8000;
    else                     temperature <= sum[15:0];

  // OK SYNCHRONISER
  logic ok_meta, ok_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {ok_sync, ok_meta} <= 2'b00;
    else        {ok_sync, ok_meta} <= {ok_meta, ok};

  // POWER-DOWN
  // en goes straight from a flop to the front end, so that it never glitches.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) en <= 1'b0;
    else        en <= enable;

  // WAKE-UP TIMER
  // ready clears on the MCU's enable itself rather than on en, one edge sooner.
  logic [11:0] wake_up_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wake_up_count <= '0;
      ready         <= 1'b0;
    end else if (!enable || !ok_sync) begin
      wake_up_count <= '0;
      ready         <= 1'b0;
    end else if (wake_up_count == 12'(WAKE_UP_CYCLES - 1)) begin
      ready <= 1'b1;
    end else begin
      wake_up_count <= wake_up_count + 12'd1;
    end

endmodule

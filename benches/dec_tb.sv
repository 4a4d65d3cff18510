//------------------------------------------------------------------------------
// dec_tb.sv  -  self-checking testbench of the sinc3 decimator
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module dec_tb;

  //---- constants
  localparam real PERIOD     = 1000.0;        // ns
  localparam real PI         = 3.14159265358979;
  localparam int  RATIO      = 32;
  localparam int  TAPS       = 3 * RATIO - 2;
  localparam int  GAIN       = RATIO ** 3;
  localparam int  DEPTH      = 256;
  localparam int  SPACING    = 4 * RATIO + 1;
  localparam int  RECORD     = 1250;          // words, whole periods at 250 and 3400 Hz
  localparam real WORD_RATE  = 31250.0;       // Hz
  localparam real DROOP_AT   = 3400.0;        // Hz
  localparam real LOW_TONE   = 250.0;         // Hz
  localparam real FULL_SCALE = 0.6;           // V, differential peak
  localparam real COMMON     = 0.6;           // V

  // The newest bit inside a word is LAG bits older than the newest bit sampled
  // when its strobe is seen: one capture, two integrator stages.
  localparam int  LAG        = 3;

  // Bit 0 is the bit sampled at the falling edge after the second rising edge
  // that follows the release of rst_n. Word 0 ends on bit FIRST_END, and the
  // first PARTIAL words reach back before bit 0, where the cleared integrators
  // and combs stand for an input of zero.
  localparam int  FIRST_END  = 28;
  localparam int  PARTIAL    = 3;

  // Words after a change of pattern before the window holds only the new one.
  localparam int  SETTLE     = 4;

  //---- modulator and decimator
  logic               clk          = 1'b0;
  logic               rst_n        = 1'b0;
  logic               pd           = 1'b1;
  logic               pattern      = 1'b0;
  logic               from_pattern = 1'b1;
  logic               model_bs;
  logic               stream;
  logic signed [15:0] word;
  logic               valid;
  real                inp          = COMMON;
  real                inn          = COMMON;

  dsm_model modulator (.clk(clk), .pd(pd), .inp(inp), .inn(inn), .bs(model_bs));
  sinc3_dec dut (.clk(clk), .rst_n(rst_n), .bs(stream), .word(word), .valid(valid));

  assign stream = from_pattern ? pattern : model_bs;

  always #(PERIOD / 2) clk = ~clk;

  //---- input tone
  real level     = 0.0;
  real amplitude = 0.0;
  real frequency = 0.0;
  real difference;

  always @(negedge clk) begin
    difference = level + amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
    inp = COMMON + difference / 2.0;
    inn = COMMON - difference / 2.0;
  end

  //---- reference impulse response
  // Each tap counts the ways that three delays of 0 to 31 add up to its index,
  // which is the cascade of three boxcars of 32.
  int taps [TAPS];

  initial begin
    for (int k = 0; k < TAPS; k++) taps[k] = 0;
    for (int a = 0; a < RATIO; a++)
      for (int b = 0; b < RATIO; b++)
        for (int c = 0; c < RATIO; c++)
          taps[a + b + c]++;
  end

  function automatic int saturate(input longint value);
    if (value > 32767)  return 32767;
    if (value < -32768) return -32768;
    return int'(value);
  endfunction

  //---- word check
  int     history [DEPTH];
  int     newest          = -1;
  int     failures        = 0;
  int     checked         = 0;
  int     partial_checked = 0;
  int     since_reset     = 0;
  int     gap             = 0;
  int     resets          = 0;
  int     rises           = 0;
  int     first_bit       = 0;
  int     last_word;
  int     last_end;
  event   word_seen;

  function automatic int expected_word(input int last);
    longint sum = 0;
    for (int k = 0; k < TAPS; k++)
      if (last - k >= first_bit)
        sum += taps[k] * history[(last - k) & (DEPTH - 1)];
    return saturate(sum);
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 10) $display("# failure at %.0f ns: %s", $realtime, what);
  endtask

  //---- rising edges since the release
  always @(posedge clk) rises = (rst_n === 1'b1) ? rises + 1 : 0;

  always @(negedge clk) begin
    gap++;
    if (valid === 1'b1) begin
      if (since_reset > 0 && gap != RATIO)
        fail($sformatf("strobe after %0d cycles", gap));
      gap       = 0;
      last_word = int'(word);
      last_end  = newest - LAG;
      if (since_reset == 0 && last_end != first_bit + FIRST_END)
        fail($sformatf("first word after reset ends on bit %0d", last_end - first_bit));
      checked++;
      if (since_reset < PARTIAL) partial_checked++;
      if ($isunknown(word) || last_word != expected_word(last_end))
        fail($sformatf("word %0d after reset is %0d, expected %0d", since_reset, word, expected_word(last_end)));
      since_reset++;
      -> word_seen;
    end else if (valid !== 1'b0) begin
      fail("valid unknown");
    end

    newest++;
    if (rises == 2) first_bit = newest;
    history[newest & (DEPTH - 1)] = (stream === 1'b1) ? 1 : (stream === 1'b0) ? -1 : 0;
  end

  //---- stimulus helpers
  task automatic reset_design();
    @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b0;
    since_reset = 0;
    resets++;
    repeat (3) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
  endtask

  task automatic drive(input logic value, input int bits);
    repeat (bits) @(posedge clk) pattern <= value;
  endtask

  task automatic expect_words(input int value, input int count);
    repeat (SETTLE) @(word_seen);
    repeat (count) begin
      @(word_seen);
      if (last_word != value) fail($sformatf("known answer %0d, read %0d", value, last_word));
    end
  endtask

  //---- impulse response from the decimator
  // Isolated ones in a stream of zeros, 129 bits apart, so that each impulse
  // falls on the next phase of the word grid and no window holds two.
  int  impulse_at [RATIO];
  int  measured   [TAPS];
  string taps_file;
  int  taps_handle;
  bit  seen       [TAPS];

  task automatic drive_impulses();
    for (int index = 0; index < RATIO; index++) begin
      @(posedge clk);
      impulse_at[index] = newest + 1;
      pattern <= 1'b1;
      drive(1'b0, SPACING - 1);
    end
    drive(1'b0, 2 * SPACING);
  endtask

  task automatic read_impulses();
    int offset, latest, height;
    for (int k = 0; k < TAPS; k++) seen[k] = 0;
    for (int index = 0; index < RATIO; index++) impulse_at[index] = 1 << 30;
    repeat ((RATIO + 2) * SPACING / RATIO) begin
      @(word_seen);
      latest = -1;
      for (int index = 0; index < RATIO; index++)
        if (impulse_at[index] <= last_end) latest = impulse_at[index];
      offset = (latest < 0) ? TAPS : last_end - latest;
      height = last_word + GAIN;
      if (offset < TAPS) begin
        measured[offset] = height / 2;
        seen[offset]     = 1;
        if (height % 2 != 0) fail($sformatf("impulse word %0d is odd", last_word));
      end else if (last_word != -GAIN) begin
        fail($sformatf("word %0d outside the impulse response", last_word));
      end
    end
  endtask

  function automatic real droop_from_taps();
    real real_part = 0.0, imaginary_part = 0.0, total = 0.0, omega;
    omega = 2.0 * PI * DROOP_AT * PERIOD * 1.0e-9;
    for (int k = 0; k < TAPS; k++) begin
      real_part      += measured[k] * $cos(omega * k);
      imaginary_part -= measured[k] * $sin(omega * k);
      total          += measured[k];
    end
    return -20.0 * $log10($sqrt(real_part ** 2 + imaginary_part ** 2) / total);
  endfunction

  //---- tone amplitude from words
  int record [RECORD];

  function automatic real bin_amplitude(input real tone);
    real real_part = 0.0, imaginary_part = 0.0, angle;
    for (int n = 0; n < RECORD; n++) begin
      angle           = 2.0 * PI * tone * n / WORD_RATE;
      real_part      += record[n] * $cos(angle);
      imaginary_part -= record[n] * $sin(angle);
    end
    return 2.0 * $sqrt(real_part ** 2 + imaginary_part ** 2) / RECORD;
  endfunction

  task automatic read_tone(input real tone, output real measured_amplitude);
    frequency = tone;
    amplitude = 0.5 * FULL_SCALE;
    level     = 0.0;
    repeat (2 * SETTLE) @(word_seen);
    for (int n = 0; n < RECORD; n++) begin
      @(word_seen);
      record[n] = last_word;
    end
    measured_amplitude = bin_amplitude(tone);
  endtask

  //---- sequence
  real droop_db, droop_model_db, low_amplitude, high_amplitude;
  bit  complete;
  int  total;

  initial begin
    reset_design();
    pd = 1'b0;

    // saturation at both ends
    pattern <= 1'b1;
    expect_words(32767, 4);
    drive(1'b0, 1);
    expect_words(-32768, 4);

    // impulse response and droop
    fork
      drive_impulses();
      read_impulses();
    join
    complete = 1;
    for (int k = 0; k < TAPS; k++) begin
      if (!seen[k]) begin
        fail($sformatf("tap %0d never read", k));
        complete = 0;
      end else if (measured[k] != taps[k]) begin
        fail($sformatf("tap %0d is %0d, expected %0d", k, measured[k], taps[k]));
      end
    end
    total = 0;
    for (int k = 0; k < TAPS; k++) total += measured[k];
    if (total <= 0) begin
      fail($sformatf("impulse response sums to %0d", total));
      complete = 0;
    end
    if (complete) droop_db = droop_from_taps();

    // taps for the datasheet's response curve
    if ($value$plusargs("taps=%s", taps_file)) begin
      taps_handle = $fopen(taps_file, "w");
      for (int k = 0; k < TAPS; k++) $fdisplay(taps_handle, "%0d", measured[k]);
      $fclose(taps_handle);
    end

    // modulator at DC
    // The source is switched on a rising edge, with the bit, because the
    // decimator and the check both sample the stream on the falling edge.
    level = 0.25 * FULL_SCALE;
    @(posedge clk) from_pattern = 1'b0;
    repeat (40) @(word_seen);
    level = -0.5 * FULL_SCALE;
    repeat (40) @(word_seen);
    level = 0.8 * FULL_SCALE;
    repeat (40) @(word_seen);

    // reset while the stream runs
    reset_design();
    repeat (PARTIAL + 10) @(word_seen);

    // modulator with tones at 3400 Hz and a low frequency
    read_tone(DROOP_AT, high_amplitude);
    read_tone(LOW_TONE, low_amplitude);
    droop_model_db = 20.0 * $log10(low_amplitude / high_amplitude);

    if (partial_checked != PARTIAL * resets)
      fail($sformatf("%0d partial words checked after %0d resets", partial_checked, resets));

    $display("failures = %0d", failures);
    $display("words_checked = %0d", checked);
    $display("partial_words_checked = %0d", partial_checked);
    if (complete) $display("droop_db = %.4f", droop_db);
    $display("droop_model_db = %.4f", droop_model_db);
    if (!complete) $fatal(1, "impulse response incomplete, no droop");
    $finish;
  end

  //---- watchdog
  initial begin
    #(400.0e6);
    $fatal(1, "decimator testbench timed out");
  end

endmodule

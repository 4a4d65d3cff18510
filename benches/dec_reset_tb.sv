//------------------------------------------------------------------------------
// dec_reset_tb.sv  -  unknown outputs of the decimator after reset
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module dec_reset_tb;

  localparam real PERIOD = 1000.0;   // ns
  localparam int  RATIO  = 32;

  logic               clk;
  logic               rst_n;
  logic               bs;
  logic               running = 1'b0;
  logic               watching = 1'b0;
  logic signed [15:0] word;
  logic               valid;
  int                 unknown_outputs = 0;
  int                 checks = 0;
  int                 seed = 1;

  sinc3_dec dut (.clk(clk), .rst_n(rst_n), .bs(bs), .word(word), .valid(valid));

  //---- clock, started late from an unknown level
  always begin
    wait (running);
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD / 2) clk = 1'b1;
  end

  //---- output check
  // Every output bit is read a quarter cycle after each clock edge and once
  // right after the asynchronous assertion of rst_n.
  task automatic count_unknown();
    checks++;
    for (int b = 0; b < 16; b++)
      if ($isunknown(word[b])) unknown_outputs++;
    if ($isunknown(valid)) unknown_outputs++;
  endtask

  always @(clk) if (watching) #(PERIOD / 4) count_unknown();

  //---- bit stream while in reset
  // The stream cycles through 0, 1, x and z on every edge until reset is
  // released, then carries pseudo-random bits that change on the rising edge.
  logic [1:0] level = 0;

  task automatic scramble(input int edges);
    repeat (edges) begin
      @(clk);
      level++;
      case (level)
        2'd0: bs = 1'b0;
        2'd1: bs = 1'bx;
        2'd2: bs = 1'b1;
        2'd3: bs = 1'bz;
      endcase
    end
  endtask

  task automatic random_bits(input int bits);
    repeat (bits) @(posedge clk) bs <= $random(seed);
  endtask

  //---- sequence
  initial begin
    clk   = 1'bx;
    rst_n = 1'bx;
    bs    = 1'bx;
    #(3 * PERIOD);

    // reset with the clock and the stream still unknown
    rst_n = 1'b0;
    #(PERIOD / 10);
    count_unknown();
    watching = 1'b1;
    #(2 * PERIOD);

    // clock starts, stream toggles through unknown values
    running = 1'b1;
    scramble(40);
    @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    random_bits(12 * RATIO);

    // reset again in the middle of a word, stream unknown while it is held
    @(negedge clk);
    #(PERIOD / 10) rst_n = 1'b0;
    #(PERIOD / 10) count_unknown();
    scramble(17);
    @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    random_bits(12 * RATIO);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("output_checks = %0d", checks);
    $finish;
  end

  //---- watchdog
  initial begin
    #(10.0e6);
    $fatal(1, "reset testbench timed out");
  end

endmodule

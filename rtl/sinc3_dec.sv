//------------------------------------------------------------------------------
// sinc3_dec.sv  -  sinc3 decimator by 32 for the bit stream
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module sinc3_dec (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bs,
    output logic signed [15:0] word,
    output logic               valid
);

  localparam int WIDTH = 17;
  localparam int RATIO = 32;

  logic [1:0]              reset_sync;
  logic                    run_n;
  logic                    sample;
  logic signed [WIDTH-1:0] step;
  logic signed [WIDTH-1:0] integ1, integ2, integ3;
  logic [4:0]              phase;
  logic                    dump;
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3;

  //---- reset synchroniser
  // rst_n clears every register at once, and its release is taken from the
  // second stage so that no register leaves reset close to a clock edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  //---- bit capture
  // bs changes on the rising edge of clk, so it is captured once on the falling
  // edge, half a cycle clear of its change. Every other register uses the
  // rising edge, which leaves the clock tree free of inverters.
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) sample <= 1'b0;
    else        sample <= bs;

  assign step = sample ? WIDTH'(1) : -WIDTH'(1);

  //---- integrators at the clock rate
  // The sums wrap modulo 2^17, which the combs undo exactly because the output
  // spans at most 2^16 either way.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + step;
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end

  //---- decimation phase
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) phase <= '0;
    else        phase <= phase + 1'b1;

  assign dump = (phase == 5'(RATIO - 1));

  //---- combs at the word rate
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
    end else if (dump) begin
      delay1 <= integ3;
      delay2 <= comb1;
      delay3 <= comb2;
    end

  //---- saturated output word and strobe
  // Only an all-ones window reaches +32768, one count above the word's range.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      word  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= dump;
      if (dump) begin
        if (comb3[WIDTH-1] != comb3[WIDTH-2])
          word <= comb3[WIDTH-1] ? 16'sh8000 : 16'sh7fff;
        else
          word <= comb3[15:0];
      end
    end

endmodule

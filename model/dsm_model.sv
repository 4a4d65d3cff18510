//------------------------------------------------------------------------------
// dsm_model.sv  -  timed real-number model of the shudsm modulator
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module dsm_model #(
  // capacitors, each side
  parameter real    cs1             = 0.5e-12,
  parameter real    ci1             = 1.5e-12,
  parameter real    cs2             = 0.25e-12,
  parameter real    ci2             = 1.0e-12,
  parameter real    cp1             = 0.0,        // summing node, each side
  parameter real    cp2             = 0.0,

  // reference
  parameter real    vrefp           = 0.9,
  parameter real    vrefn           = 0.3,

  // opamps, differential figures
  parameter real    gain1           = 1.0e12,     // DC gain, V/V
  parameter real    gain2           = 1.0e12,
  parameter real    unity1_hz       = 1.0e15,     // open-loop unity-gain frequency at its load
  parameter real    unity2_hz       = 1.0e15,
  parameter real    slew1           = 1.0e15,     // V/s
  parameter real    slew2           = 1.0e15,
  parameter real    swing1          = 1.0e3,      // largest differential output, V
  parameter real    swing2          = 1.0e3,

  // clock
  parameter real    gap_ns          = 0.0,        // phase time lost to non-overlap

  // sampling switches
  parameter real    ron             = 0.0,        // ohm at mid-rail
  parameter real    ron_slope       = 0.0,        // ohm/V about mid-rail

  // noise
  parameter bit     thermal_noise   = 1'b0,       // kT/C of every phase
  parameter real    temperature     = 27.0,       // C
  parameter real    opamp_density   = 0.0,        // white, input-referred, V/sqrt(Hz) differential
  parameter real    flicker_corner  = 0.0,        // Hz
  parameter integer seed            = 1,

  // comparator, referred to the second integrator output
  parameter real    comp_offset     = 0.0,
  parameter real    comp_hysteresis = 0.0
) (
  input  logic clk,
  input  logic pd,
  input  real  inp,
  input  real  inn,
  output logic bs
);

  //============================================================================
  // Constants
  //============================================================================
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI        = 3.14159265358979;
  localparam int  POLES     = 12;                 // flicker poles, two a decade from 1 Hz

  localparam real VREF      = vrefp - vrefn;
  localparam real VCM       = (vrefp + vrefn) / 2.0;
  localparam real KT        = BOLTZMANN * (temperature + 273.15);

  // Feedback factor and closed-loop time constant of each integrator in p2
  localparam real BETA1     = ci1 / (ci1 + cs1 + cp1);
  localparam real BETA2     = ci2 / (ci2 + cs2 + cp2);
  localparam real TAU1      = 1.0 / (2.0 * PI * BETA1 * unity1_hz) + ron * cs1;
  localparam real TAU2      = 1.0 / (2.0 * PI * BETA2 * unity2_hz) + ron * cs2;

  // Sampled opamp thermal noise, over the closed-loop bandwidth of integ1
  localparam real OPAMP_SIGMA = opamp_density * $sqrt(PI / 2.0 * BETA1 * unity1_hz);

  //============================================================================
  // State
  //============================================================================
  real    v1, v2;                       // integrator outputs, differential
  real    held1, held2;                 // charge of Cs1 and Cs2, bottom plates, each side
  real    sample1p, sample1n, sample2p, sample2n;
  real    rise_time, fall_time;
  real    flicker [POLES];
  integer state;
  bit     running;                      // a p1 has started since release
  bit     sampled;                      // a p1 has ended, so p2 integrates

  //============================================================================
  // Noise sources
  //============================================================================
  function automatic real gauss();
    gauss = $dist_normal(state, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real ktc(input real capacitance);
    ktc = thermal_noise ? $sqrt(2.0 * KT / capacitance) * gauss() : 0.0;
  endfunction

  // 1/f noise as a sum of first-order processes spaced two a decade. Each carries
  // a variance of K ln(10) / 2 for a density of K / f between the poles.
  function automatic real flicker_step(input real period);
    real sum, rho, sigma;
    sum = 0.0;
    sigma = opamp_density * $sqrt(flicker_corner * $ln(10.0) / 2.0);
    for (int k = 0; k < POLES; k++) begin
      rho = $exp(-2.0 * PI * (10.0 ** (k / 2.0)) * period);
      flicker[k] = rho * flicker[k] + $sqrt(1.0 - rho * rho) * sigma * gauss();
      sum += flicker[k];
    end
    flicker_step = sum;
  endfunction

  //============================================================================
  // Circuit pieces
  //============================================================================
  // Bottom plate tracking its source through the bootstrapped switch
  function automatic real track(input real start, input real source, input real capacitance,
                                input real duration);
    real resistance;
    resistance = ron + ron_slope * (source - VCM);
    if (resistance <= 0.0)
      track = source;
    else
      track = source + (start - source) * $exp(-duration / (resistance * capacitance));
  endfunction

  // Output after a p2 of the given length: single pole with slewing
  function automatic real settle(input real start, input real target, input real tau,
                                 input real slew, input real duration);
    real step, magnitude, slewing;
    step = target - start;
    magnitude = (step < 0.0) ? -step : step;
    if (duration <= 0.0)
      settle = start;
    else if (magnitude <= slew * tau)
      settle = target - step * $exp(-duration / tau);
    else begin
      slewing = magnitude / slew - tau;
      if (duration <= slewing)
        settle = start + ((step < 0.0) ? -1.0 : 1.0) * slew * duration;
      else
        settle = target - ((step < 0.0) ? -1.0 : 1.0) * slew * tau
                 * $exp(-(duration - slewing) / tau);
    end
  endfunction

  // Charge transfer with finite gain: settled output of an integrator in p2
  function automatic real transfer(input real start, input real charge, input real cs,
                                   input real ci, input real cp, input real gain);
    transfer = (start * (ci + (ci + cp) / gain) + cs * charge) / (ci + (cs + ci + cp) / gain);
  endfunction

  function automatic real clip(input real value, input real limit);
    clip = (value > limit) ? limit : (value < -limit) ? -limit : value;
  endfunction

  //============================================================================
  // Reset and power-down
  //============================================================================
  task automatic clear_loop();
    v1 = 0.0;
    v2 = 0.0;
    held1 = 0.0;
    held2 = 0.0;
    running = 1'b0;
    sampled = 1'b0;
  endtask

  initial begin
    state = seed;
    bs = 1'b0;
    clear_loop();
    rise_time = 0.0;
    fall_time = 0.0;
    for (int k = 0; k < POLES; k++)
      flicker[k] = opamp_density * $sqrt(flicker_corner * $ln(10.0) / 2.0) * gauss();
  end

  always @(posedge pd) clear_loop();

  //============================================================================
  // End of p2 and comparator, at the rise of clk
  //============================================================================
  always @(posedge clk) begin
    real time_now, duration, period, input1, input2, reference, target, threshold;
    time_now = $realtime * 1.0e-9;
    if (!pd) begin
      period = time_now - rise_time;

      if (sampled) begin
        duration = time_now - fall_time - gap_ns * 1.0e-9;
        reference = bs ? VREF : -VREF;

        // integ1: input charge against the reference, with its noise
        input1 = (sample1p - sample1n) - reference + ktc(cs1) + ktc(cs1)
                 + OPAMP_SIGMA * gauss() + flicker_step(period);
        target = transfer(v1, input1, cs1, ci1, cp1, gain1);

        // integ2 integrates the v1 it sampled in p1
        input2 = (sample2p - sample2n) - reference + ktc(cs2) + ktc(cs2);

        held1 = bs ? VREF / 2.0 : -VREF / 2.0;
        held2 = held1;
        v2 = clip(settle(v2, transfer(v2, input2, cs2, ci2, cp2, gain2), TAU2, slew2, duration),
                  swing2);
        v1 = clip(settle(v1, target, TAU1, slew1, duration), swing1);
      end

      threshold = comp_offset + (bs ? -comp_hysteresis / 2.0 : comp_hysteresis / 2.0);
      bs <= (v2 > threshold);
      running = 1'b1;
      rise_time = time_now;
    end
  end

  //============================================================================
  // End of p1, at the fall of clk
  //============================================================================
  // Bottom plates start from the reference of the last p2 and track the input
  // or v1 through the switch until p1d falls.
  always @(negedge clk) begin
    real duration;
    if (!pd && running) begin
      fall_time = $realtime * 1.0e-9;
      duration = fall_time - rise_time - gap_ns * 1.0e-9;
      sample1p = track(VCM + held1, inp, cs1, duration);
      sample1n = track(VCM - held1, inn, cs1, duration);
      sample2p = track(VCM + held2, VCM + v1 / 2.0, cs2, duration);
      sample2n = track(VCM - held2, VCM - v1 / 2.0, cs2, duration);
      sampled = 1'b1;
    end
  end

endmodule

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
  parameter real    gain1           = 1.0e12,     // DC gain, V/V, where no curve is given
  parameter real    gain2           = 1.0e12,
  parameter real    unity1_hz       = 1.0e15,     // open-loop unity-gain frequency at its load
  parameter real    unity2_hz       = 1.0e15,
  parameter real    slew1           = 1.0e15,     // V/s
  parameter real    slew2           = 1.0e15,
  parameter real    swing1          = 1.0e3,      // largest differential output, V, where no curve is given
  parameter real    swing2          = 1.0e3,

  // Input that each opamp needs against its differential output, from a DC sweep
  // in its own integrator: a file of output and input pairs on an even output
  // grid, the input taken from its value at zero output. The output clips at the
  // ends of the curve.
  parameter string  curve1          = "",
  parameter string  curve2          = "",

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
  localparam int  POINTS    = 2048;               // largest opamp curve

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

  // opamp curves, index 1 and 2; no points means a linear opamp
  real    curve_first [1:2];
  real    curve_step  [1:2];
  integer curve_points [1:2];
  real    input1 [0:POINTS-1];
  real    input2 [0:POINTS-1];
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

  // Differential input that an opamp needs to hold its output
  function automatic real opamp_input(input integer opamp, input real out);
    real position, fraction, below, above;
    integer k;
    if (curve_points[opamp] == 0)
      opamp_input = out / ((opamp == 1) ? gain1 : gain2);
    else begin
      position = (out - curve_first[opamp]) / curve_step[opamp];
      k = $floor(position);
      if (k < 0) k = 0;
      if (k > curve_points[opamp] - 2) k = curve_points[opamp] - 2;
      fraction = position - k;
      below = (opamp == 1) ? input1[k] : input2[k];
      above = (opamp == 1) ? input1[k + 1] : input2[k + 1];
      opamp_input = below + fraction * (above - below);
    end
  endfunction

  function automatic real lowest(input integer opamp);
    if (curve_points[opamp] == 0)
      lowest = -((opamp == 1) ? swing1 : swing2);
    else
      lowest = curve_first[opamp];
  endfunction

  function automatic real highest(input integer opamp);
    if (curve_points[opamp] == 0)
      highest = (opamp == 1) ? swing1 : swing2;
    else
      highest = curve_first[opamp] + (curve_points[opamp] - 1) * curve_step[opamp];
  endfunction

  // Slope of the input against the output, from the curve's segment at out
  function automatic real opamp_slope(input integer opamp, input real out);
    real step;
    step = (curve_points[opamp] == 0) ? 1.0e-3 : curve_step[opamp];
    opamp_slope = (opamp_input(opamp, out + 0.5 * step) - opamp_input(opamp, out - 0.5 * step))
                  / step;
  endfunction

  // Charge transfer: settled output of an integrator in p2. Charge is conserved
  // on the virtual ground, which sits at the opamp's input e(v):
  //   ci v + (cs + ci + cp) e(v) = ci start + (ci + cp) e(start) + cs charge
  // The left side rises with v, so Newton steps kept inside a shrinking bracket
  // solve it, and a charge beyond either end leaves the output clipped there.
  function automatic real transfer(input integer opamp, input real start, input real charge,
                                   input real cs, input real ci, input real cp);
    real goal, low, high, out, excess, next;
    goal = ci * start + (ci + cp) * opamp_input(opamp, start) + cs * charge;
    low = lowest(opamp);
    high = highest(opamp);
    if (ci * low + (cs + ci + cp) * opamp_input(opamp, low) >= goal)
      return low;
    if (ci * high + (cs + ci + cp) * opamp_input(opamp, high) <= goal)
      return high;
    out = (start < low) ? low : (start > high) ? high : start;
    for (int k = 0; k < 60; k++) begin
      excess = ci * out + (cs + ci + cp) * opamp_input(opamp, out) - goal;
      if (excess > 0.0) high = out;
      else low = out;
      if (excess * excess < (1.0e-10 * ci) ** 2 || high - low < 1.0e-10) break;
      next = out - excess / (ci + (cs + ci + cp) * opamp_slope(opamp, out));
      out = (next > low && next < high) ? next : 0.5 * (low + high);
    end
    transfer = out;
  endfunction

  function automatic real clip(input integer opamp, input real value);
    clip = (value > highest(opamp)) ? highest(opamp)
         : (value < lowest(opamp)) ? lowest(opamp) : value;
  endfunction

  // Opamp curve from its file, which must hold an even grid of outputs. Lines
  // that start with # are comments.
  task automatic load_curve(input integer opamp, input string path);
    integer file;
    string  line;
    real    out, needed, first, step;
    curve_points[opamp] = 0;
    if (path != "") begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "cannot open opamp curve %s", path);
      while ($fgets(line, file)) begin
        if (line.len() == 0 || line[0] == "#") continue;
        if ($sscanf(line, "%f %f", out, needed) != 2)
          $fatal(1, "%s: not an output and input pair: %s", path, line);
        if (curve_points[opamp] >= POINTS) $fatal(1, "%s: over %0d points", path, POINTS);
        if (curve_points[opamp] == 0) first = out;
        if (curve_points[opamp] == 1) step = out - first;
        if (curve_points[opamp] > 0
            && (out - first - curve_points[opamp] * step) ** 2 > (1.0e-6 * step) ** 2)
          $fatal(1, "%s: outputs not on an even grid at %g V", path, out);
        if (opamp == 1) input1[curve_points[opamp]] = needed;
        else            input2[curve_points[opamp]] = needed;
        curve_points[opamp] = curve_points[opamp] + 1;
      end
      if (curve_points[opamp] < 2 || step <= 0.0)
        $fatal(1, "%s: not a rising list of output and input pairs", path);
      $fclose(file);
      curve_first[opamp] = first;
      curve_step[opamp] = step;
    end
  endtask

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
    load_curve(1, curve1);
    load_curve(2, curve2);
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
    real time_now, duration, period, charge1, charge2, reference, target, threshold;
    time_now = $realtime * 1.0e-9;
    if (!pd) begin
      period = time_now - rise_time;

      if (sampled) begin
        duration = time_now - fall_time - gap_ns * 1.0e-9;
        reference = bs ? VREF : -VREF;

        // integ1: input charge against the reference, with its noise
        charge1 = (sample1p - sample1n) - reference + ktc(cs1) + ktc(cs1)
                 + OPAMP_SIGMA * gauss() + flicker_step(period);
        target = transfer(1, v1, charge1, cs1, ci1, cp1);

        // integ2 integrates the v1 it sampled in p1
        charge2 = (sample2p - sample2n) - reference + ktc(cs2) + ktc(cs2);

        held1 = bs ? VREF / 2.0 : -VREF / 2.0;
        held2 = held1;
        v2 = clip(2, settle(v2, transfer(2, v2, charge2, cs2, ci2, cp2), TAU2, slew2, duration));
        v1 = clip(1, settle(v1, target, TAU1, slew1, duration));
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

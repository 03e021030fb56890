// arnica_slew: behavioural model of the buffer, continuous-time, no events
`include "disciplines.vams"
`include "constants.vams"

module arnica_slew(vdd, vss, vdd_boost, vss_boost, ibias, en, inp, fb, out);
  inout vdd, vss, vdd_boost, vss_boost, ibias, en, inp, fb, out;
  electrical vdd, vss, vdd_boost, vss_boost, ibias, en, inp, fb, out;
  electrical gate, zero, amplifier_source, detector_source;

  // amplifier, from the block decks at the corner
  parameter real gbw = 1.8e6 from (0:inf);              // Hz, gm1 / (2 pi Cc)
  parameter real slew_rate = 4.7e6 from (0:inf);        // V/s, I_tail / Cc
  parameter real tail_capacitance = 1e-12 from [0:inf); // F, well of the pair's common source
  parameter real gate_source = 0.4e-12 from [0:inf);    // F, each pair device's gate to it
  parameter real gate_rest = 0.9 from (0:inf);          // V, second-stage gate at rest
  parameter real class_a = 165e-6 from (0:inf);         // A, the second stage's pull-up source I2
  parameter real quiescent = 260e-6 from (0:inf);       // A, all of vdd at rest

  // detector and boost, from the block decks at the corner
  parameter real detector_tail = 24e-6 from (0:inf);    // A, I_det
  parameter real detector_gm = 90e-6 from (0:inf);      // S, gm of the detector pair
  parameter real detector_capacitance = 0.5e-12 from [0:inf);  // F, well of its common source
  parameter real detector_gate = 1.3e-12 from [0:inf);  // F, each of its gates to the common source
  parameter real ratio_up = 50 from (0:inf);            // K of the pull-up
  parameter real ratio_down = 50 from (0:inf);          // K of the pull-down
  // dead-zone half-widths 2 deltaI / gm at the common modes 0.5, 1.5 and 2.5 V
  parameter real up_low = 0.05 from (0:inf);
  parameter real up_middle = 0.05 from (0:inf);
  parameter real up_high = 0.05 from (0:inf);
  parameter real down_low = 0.05 from (0:inf);
  parameter real down_middle = 0.05 from (0:inf);
  parameter real down_high = 0.05 from (0:inf);

  // design values of the amplifier
  parameter real cc = 5.2e-12 from (0:inf);             // four MIM units
  parameter real rz = 6.7e3 from (0:inf);               // nulling resistor
  parameter real gm2 = 2e-3 from (0:inf);               // second stage at rest
  parameter real gain1 = 300 from (1:inf);              // first stage alone
  parameter real gain2 = 200 from (1:inf);              // second stage alone

  // smoothing widths
  parameter real knee = 0.2;                            // V, devices leaving saturation
  parameter real gate_width = 0.05;                     // V, subthreshold rounding of the second stage
  parameter real diode_width = 20e-9;                   // A, comparator diodes turning on

  real on, error, common, lower, tail, gm1, pair, steering, pull_gate_up, pull_gate_down;
  real overdrive, threshold2, drive2, i_stage2;
  real detector_pair, fb_side, delta_up, delta_down, i_up, i_down;

  // Square-law pair: the share of its current that the difference x (in units of the
  // overdrive at balance) steers, complete at sqrt(2)
  analog function real steer;
    input x;
    real x, held;
    begin
      held = min(abs(x), sqrt(2));
      steer = (x < 0 ? -1 : 1) * held / 2 * sqrt(4 - held * held);
    end
  endfunction

  analog function real softplus;
    input x, width;
    real x, width;
    softplus = max(x, 0) + width * ln(1 + exp(-abs(x) / width));
  endfunction

  // quadratic through the three common modes
  analog function real between;
    input v, low, middle, high;
    real v, low, middle, high, u;
    begin
      u = v - 1.5;
      between = middle + u * (high - low) / 2 + u * u * (high + low - 2 * middle) / 2;
    end
  endfunction

  analog begin
    on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 0.05));
    error = V(inp, fb);
    common = V(fb, vss);
    lower = 0.5 * V(inp, vss) + 0.5 * V(fb, vss) - sqrt(0.25 * V(inp, fb) * V(inp, fb) + 0.01);

    // First stage. The pair's common source is a node, fed by the tail, loaded by its well
    // and coupled to both gates. The pair conducts by a square law above the lower input,
    // and the difference steers that current between the two sides.
    tail = slew_rate * cc;
    gm1 = `M_TWO_PI * gbw * cc;
    I(vdd, amplifier_source) <+ on * tail * tanh(V(vdd, amplifier_source) / knee);
    I(amplifier_source, vss) <+ ddt(tail_capacitance * V(amplifier_source, vss));
    I(amplifier_source, inp) <+ ddt(gate_source * V(amplifier_source, inp));
    I(amplifier_source, fb) <+ ddt(gate_source * V(amplifier_source, fb));
    pair = tail * pow(softplus(V(amplifier_source, vss) - lower - 1.0, 0.05) / (tail / gm1), 2);
    I(amplifier_source, vss) <+ pair + 1e-9 * V(amplifier_source, vss);
    steering = steer(gm1 * error / tail);
    pull_gate_up = 0.5 * pair * (1 - steering) * tanh(V(vdd, gate) / knee);
    pull_gate_down = 0.5 * pair * (1 + steering) * tanh(V(gate, vss) / knee);
    I(vdd, gate) <+ on * pull_gate_up;
    I(gate, vss) <+ on * pull_gate_down;
    I(gate, vss) <+ gm1 / gain1 * (V(gate, vss) - gate_rest) + 1e-9 * V(gate, vss);

    // Miller integrator: Cc in series with Rz from the gate to out
    I(gate, zero) <+ V(gate, zero) / rz;
    I(zero, out) <+ ddt(cc * V(zero, out));

    // second stage: square law above a softplus knee, so the gate can turn it off
    overdrive = 2 * class_a / gm2;
    threshold2 = gate_rest - overdrive;
    drive2 = softplus(V(gate, vss) - threshold2, gate_width) / softplus(overdrive, gate_width);
    i_stage2 = class_a * drive2 * drive2;
    I(out, vss) <+ on * i_stage2 * tanh(V(out, vss) / knee);
    I(vdd, out) <+ on * class_a * tanh(V(vdd, out) / knee);
    I(out, vss) <+ gm2 / gain2 * V(out, vss);

    // Detector: its pair as the amplifier's, and both comparators mirroring the fb side. The
    // pull-up one sinks the fb side against I_det/2 + deltaI, the pull-down one sources
    // I_det/2 - deltaI against it, and each excess, through its diode, is K times the boost.
    I(vdd, detector_source) <+ on * detector_tail * tanh(V(vdd, detector_source) / knee);
    I(detector_source, vss) <+ ddt(detector_capacitance * V(detector_source, vss));
    I(detector_source, inp) <+ ddt(detector_gate * V(detector_source, inp));
    I(detector_source, fb) <+ ddt(detector_gate * V(detector_source, fb));
    detector_pair = detector_tail * pow(softplus(V(detector_source, vss) - lower - 1.0, 0.05) / (detector_tail / detector_gm), 2);
    I(detector_source, vss) <+ detector_pair + 1e-9 * V(detector_source, vss);
    fb_side = 0.5 * detector_pair * (1 + steer(detector_gm * error / detector_tail));
    delta_up = 0.5 * detector_gm * between(common, up_low, up_middle, up_high);
    delta_down = 0.5 * detector_gm * between(common, down_low, down_middle, down_high);
    i_up = ratio_up * softplus(fb_side - 0.5 * detector_tail - delta_up, diode_width);
    i_down = ratio_down * softplus(0.5 * detector_tail - delta_down - fb_side, diode_width);
    I(vdd_boost, out) <+ on * i_up * tanh(V(vdd_boost, out) / knee);
    I(out, vss_boost) <+ on * i_down * tanh(V(out, vss_boost) / knee);

    // rest of the quiescent current, and the reference pin
    I(vdd, vss) <+ on * max(quiescent - class_a - 1.5 * tail - detector_tail, 0);
    I(ibias, vss) <+ V(ibias, vss) / 100e3;
  end
endmodule

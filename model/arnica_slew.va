// arnica_slew: behavioural model of the buffer, continuous-time, no events
`include "disciplines.vams"
`include "constants.vams"

module arnica_slew(vdd, vss, vdd_boost, vss_boost, ibias, en, inp, fb, out);
  inout vdd, vss, vdd_boost, vss_boost, ibias, en, inp, fb, out;
  electrical vdd, vss, vdd_boost, vss_boost, ibias, en, inp, fb, out;
  electrical gate, zero, motion, common_source;

  // measured at the corner by the block benches
  parameter real gbw = 1.5e6 from (0:inf);          // Hz, gm1 / (2 pi Cc)
  parameter real slew_rate = 4.6e6 from (0:inf);         // V/s, I_tail / Cc
  parameter real class_a = 150e-6 from (0:inf);     // A, the second stage's pull-up source I2
  parameter real quiescent = 260e-6 from (0:inf);   // A, all of vdd at rest
  // dead-zone half-widths at the common modes 0.5, 1.5 and 2.5 V
  parameter real up_low = 0.05 from (0:inf);
  parameter real up_middle = 0.05 from (0:inf);
  parameter real up_high = 0.05 from (0:inf);
  parameter real down_low = 0.05 from (0:inf);
  parameter real down_middle = 0.05 from (0:inf);
  parameter real down_high = 0.05 from (0:inf);
  parameter real boost_up = 0.5e-3 from (0:inf);    // A, saturated pull-up current
  parameter real boost_down = 0.5e-3 from (0:inf);  // A, saturated pull-down current
  parameter real gm_up = 2e-3 from (0:inf);         // S, K gm_det / 2 beyond the pull-up threshold
  parameter real gm_down = 2e-3 from (0:inf);       // S, the same for the pull-down
  parameter real tail_capacitance = 1e-12 from [0:inf);  // F, the amplifier pair's common source
  parameter real gate_source = 0.4e-12 from [0:inf);     // F, each pair device's gate to source
  parameter real up_drag = 30e-12 from [0:inf);          // F, K times the detector's common source

  // design values of the amplifier
  parameter real cc = 5.2e-12 from (0:inf);         // four MIM units
  parameter real rz = 6.7e3 from (0:inf);           // nulling resistor
  parameter real gm2 = 2e-3 from (0:inf);           // second stage at rest
  parameter real gate_rest = 1.0 from (0:inf);      // second-stage gate at rest
  parameter real gain1 = 300 from (1:inf);          // first stage alone
  parameter real gain2 = 200 from (1:inf);          // second stage alone

  // smoothing widths
  parameter real knee = 0.2;                        // first-stage and output devices leaving saturation
  parameter real corner_width = 2e-3;               // rounding of the boost threshold
  parameter real gate_width = 0.05;                 // subthreshold rounding of the second stage

  real on, error, common, lower, slope, tail, pair, gm1, steering, pull_gate_up, pull_gate_down;
  real overdrive, threshold2, drive2, i_stage2;
  real width_up, width_down, i_up, i_down;

  // Square-law pair: the share of its current that the difference x (in units of the
  // overdrive at balance) steers, full at sqrt(2)
  analog function real steer;
    input x;
    real x, held;
    begin
      held = min(abs(x), sqrt(2));
      steer = (x < 0 ? -1 : 1) * held / 2 * sqrt(4 - held * held);
    end
  endfunction

  // linear up to the limit, then flat
  analog function real saturate;
    input x, limit;
    real x, limit;
    saturate = x / pow(1 + pow(abs(x) / limit, 4), 0.25);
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

    // The pairs' common sources follow the lower input. V(motion) is its slope in V/us, which
    // the detector's well takes from the pull-up comparator.
    lower = 0.5 * V(inp, vss) + 0.5 * V(fb, vss) - sqrt(0.25 * V(inp, fb) * V(inp, fb) + 0.01);
    I(motion, vss) <+ 1e-6 * V(motion, vss) - ddt(1e-12 * lower);
    slope = 1e6 * V(motion, vss);

    // First stage: the pair's common source is a node, fed by the tail, loaded by its well
    // and coupled to both gates. The pair conducts by a square law above the lower input,
    // and the difference steers that current between the two sides.
    tail = slew_rate * cc;
    gm1 = `M_TWO_PI * gbw * cc;
    I(vdd, common_source) <+ on * tail * tanh(V(vdd, common_source) / knee);
    I(common_source, vss) <+ ddt(tail_capacitance * V(common_source, vss));
    I(common_source, inp) <+ ddt(gate_source * V(common_source, inp));
    I(common_source, fb) <+ ddt(gate_source * V(common_source, fb));
    pair = tail * pow(softplus(V(common_source, vss) - lower - 1.0, 0.05) / (tail / gm1), 2);
    I(common_source, vss) <+ pair + 1e-9 * V(common_source, vss);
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

    // boost: softplus beyond each threshold, saturating at the measured current
    width_up = between(common, up_low, up_middle, up_high);
    width_down = between(common, down_low, down_middle, down_high);
    i_up = boost_up * tanh(gm_up * softplus(error - width_up, corner_width) / boost_up);
    i_up = softplus(i_up - up_drag * softplus(slope, 1e5), 1e-6);
    i_down = boost_down * tanh(gm_down * softplus(-error - width_down, corner_width) / boost_down);
    I(vdd_boost, out) <+ on * i_up * tanh(V(vdd_boost, out) / knee);
    I(out, vss_boost) <+ on * i_down * tanh(V(out, vss_boost) / knee);

    // rest of the quiescent current, and the reference pin
    I(vdd, vss) <+ on * max(quiescent - class_a - 0.5 * tail, 0);
    I(ibias, vss) <+ V(ibias, vss) / 100e3;
  end
endmodule

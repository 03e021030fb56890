// arnica_slew: behavioural model of the buffer, continuous-time, no events
`include "disciplines.vams"
`include "constants.vams"

module arnica_slew(vdd, vss, vdd_boost, vss_boost, ibias, en, inp, fb, out);
  inout vdd, vss, vdd_boost, vss_boost, ibias, en, inp, fb, out;
  electrical vdd, vss, vdd_boost, vss_boost, ibias, en, inp, fb, out;
  electrical gate, zero, mirror, amplifier_source, detector_source, detector_mirror, up_gate, down_gate;

  // amplifier, from the block decks at the corner
  parameter real gbw = 1.8e6 from (0:inf);              // Hz, gm1 / (2 pi (Cc + Cgo))
  parameter real slew_rate = 4.7e6 from (0:inf);        // V/s, I_tail / (Cc + Cgo)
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
  parameter real detector_mirror_conductance = 40e-6 from (0:inf);  // S, the fb side's diode
  parameter real detector_mirror_capacitance = 1.3e-12 from [0:inf);  // F, on that diode's node
  parameter real ratio_up = 50 from (0:inf);            // K of the pull-up
  parameter real ratio_down = 50 from (0:inf);          // K of the pull-down
  // each comparator's output node and the diode that ends it, from the boost decks
  parameter real up_capacitance = 0.6e-12 from [0:inf);     // F, pull_up_n
  parameter real down_capacitance = 0.8e-12 from [0:inf);   // F, pull_down
  parameter real up_threshold = 1.0 from (0:inf);       // V, the pull-up diode's |Vgs| at turn-on
  parameter real down_threshold = 1.0 from (0:inf);     // V, the pull-down diode's Vgs at turn-on
  parameter real up_beta = 20e-6 from (0:inf);          // A/V2, the pull-up diode's square law
  parameter real down_beta = 20e-6 from (0:inf);        // A/V2, the pull-down diode's square law
  // each comparator output's clamp, from the clamp deck on the boost cell
  parameter real up_clamp_level = 0.8 from (0:inf);     // V, pull_up_n below vdd at which its clamp starts
  parameter real down_clamp_level = 0.5 from (0:inf);   // V, pull_down above vss at which its clamp starts
  parameter real up_clamp_beta = 250e-6 from (0:inf);   // A/V2, the pull-up clamp's square law
  parameter real down_clamp_beta = 200e-6 from (0:inf); // A/V2, the pull-down clamp's square law
  parameter real up_clamp_limit = 10e-6 from (0:inf);   // A, the pull-up clamp's limiter, its current with the node at vdd
  parameter real down_clamp_limit = 10e-6 from (0:inf); // A, the pull-down clamp's limiter, its current with the node at vss
  // dead-zone half-widths 2 deltaI / gm at the common modes 0.5, 1.5 and 2.5 V
  parameter real up_low = 0.05 from (0:inf);
  parameter real up_middle = 0.05 from (0:inf);
  parameter real up_high = 0.05 from (0:inf);
  parameter real down_low = 0.05 from (0:inf);
  parameter real down_middle = 0.05 from (0:inf);
  parameter real down_high = 0.05 from (0:inf);

  // second stage and its compensation, from the stage deck at the corner
  parameter real cc = 5.2e-12 from (0:inf);             // F, Miller capacitor
  parameter real rz = 6.7e3 from (0:inf);               // Ohm, nulling resistor
  parameter real gm2 = 2e-3 from (0:inf);               // S, second stage at rest
  parameter real gate_capacitance = 0.5e-12 from [0:inf);  // F, second-stage gate to vss
  parameter real gate_out = 0.1e-12 from [0:inf);       // F, second-stage gate to out
  parameter real out_capacitance = 1e-12 from [0:inf);  // F, out to vss within the buffer
  parameter real gate_conductance = 0.3e-6 from (0:inf);   // S, first stage's output
  parameter real out_conductance = 10e-6 from (0:inf);  // S, second stage's output
  parameter real mirror_conductance = 70e-6 from (0:inf);  // S, the first stage's diode
  parameter real mirror_capacitance = 1.5e-12 from [0:inf);  // F, on the diode's node
  parameter real channel_feed = 0.4e-12 from [0:inf);   // F, a pair device's channel charge to its drain

  // inputs, from the input deck on the transistors less what the pair nodes already give
  parameter real input_coupling = 0 from [0:inf);       // F, inp to fb
  parameter real input_capacitance = 0 from [0:inf);    // F, inp to vss

  // smoothing widths
  parameter real knee = 0.2;                            // V, devices leaving saturation
  parameter real gate_width = 0.05;                     // V, subthreshold rounding of the second stage
  parameter real diode_knee = 0.05;                     // V, comparator diodes and clamps below threshold

  real on, error, common, lower, tail, gm1, inp_side, fb_side, pull_gate_up, pull_gate_down;
  real overdrive, threshold2, drive2, i_stage2, low, high;
  integer step;
  real detector_pair, detector_fb_side, delta_up, delta_down, i_up, i_down;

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

  // A clamp's current: a square law in how far its node has come within the clamp's level
  // of the rail, held below its limiter's current by a smooth minimum.
  analog function real clamp;
    input overdrive, beta, limit, width;
    real overdrive, beta, limit, width, law;
    begin
      law = 0.5 * beta * pow(softplus(overdrive, width), 2);
      clamp = law / pow(1 + pow(law / limit, 4), 0.25);
    end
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
    // and coupled to both gates. Each side conducts by a square law in its own source-gate
    // voltage, half the tail at rest with a slope of gm1, so the source node steers them.
    // The integrator's capacitance is Cc with the gate-to-out capacitance Cgo beside it.
    tail = slew_rate * (cc + gate_out);
    gm1 = `M_TWO_PI * gbw * (cc + gate_out);
    I(vdd, amplifier_source) <+ on * tail * tanh(V(vdd, amplifier_source) / knee);
    I(amplifier_source, vss) <+ ddt(tail_capacitance * V(amplifier_source, vss));
    I(amplifier_source, inp) <+ ddt(gate_source * V(amplifier_source, inp));
    I(amplifier_source, fb) <+ ddt(gate_source * V(amplifier_source, fb));
    inp_side = 0.5 * tail * pow(softplus(V(amplifier_source, inp) - 0.9, 0.05) / (tail / gm1), 2);
    fb_side = 0.5 * tail * pow(softplus(V(amplifier_source, fb) - 0.9, 0.05) / (tail / gm1), 2);
    I(amplifier_source, vss) <+ inp_side + fb_side + 1e-9 * V(amplifier_source, vss);
    pull_gate_up = inp_side * tanh(V(vdd, gate) / knee);
    I(vdd, gate) <+ on * pull_gate_up;

    // Each pair device's drain also takes a share of its channel's charge as it changes,
    // against its own current, so the pair's transconductance has a zero in the right half plane.
    I(vdd, gate) <+ -ddt(channel_feed * softplus(V(amplifier_source, inp) - 0.9, 0.05));
    I(vss, mirror) <+ -ddt(channel_feed * softplus(V(amplifier_source, fb) - 0.9, 0.05));

    // The fb side reaches the gate through the mirror's diode, whose node lags by C / gm.
    // Its current circulates from vss, since the tail already draws the pair's from vdd.
    I(vss, mirror) <+ on * fb_side;
    I(mirror, vss) <+ mirror_conductance * V(mirror, vss) + ddt(mirror_capacitance * V(mirror, vss));
    pull_gate_down = mirror_conductance * V(mirror, vss) * tanh(V(gate, vss) / knee);
    I(gate, vss) <+ on * pull_gate_down;
    I(gate, vss) <+ gate_conductance * (V(gate, vss) - gate_rest) + 1e-9 * V(gate, vss);
    I(gate, vss) <+ ddt(gate_capacitance * V(gate, vss));
    I(gate, out) <+ ddt(gate_out * V(gate, out));

    // Miller integrator: Cc in series with Rz from the gate to out
    I(gate, zero) <+ V(gate, zero) / rz;
    I(zero, out) <+ ddt(cc * V(zero, out));

    // Second stage: square law above a softplus knee, so the gate can turn it off. The knee
    // lowers the slope at rest, so the overdrive is found by bisection that gives gm2 there.
    low = -1;
    high = 1;
    for (step = 0; step < 40; step = step + 1) begin
      overdrive = 0.5 * (low + high);
      if (2 * class_a / softplus(overdrive, gate_width) / (1 + exp(-overdrive / gate_width)) > gm2)
        low = overdrive;
      else
        high = overdrive;
    end
    threshold2 = gate_rest - overdrive;
    drive2 = softplus(V(gate, vss) - threshold2, gate_width) / softplus(overdrive, gate_width);
    i_stage2 = class_a * drive2 * drive2;
    I(out, vss) <+ on * i_stage2 * tanh(V(out, vss) / knee);
    I(vdd, out) <+ on * class_a * tanh(V(vdd, out) / knee);
    I(out, vss) <+ out_conductance * V(out, vss);
    I(out, vss) <+ ddt(out_capacitance * V(out, vss));

    // Detector: its pair as the amplifier's, and both comparators mirroring the fb side. The
    // pull-up one sinks the fb side against I_det/2 + deltaI, the pull-down one sources
    // I_det/2 - deltaI against it, and each excess, through its diode, is K times the boost.
    I(vdd, detector_source) <+ on * detector_tail * tanh(V(vdd, detector_source) / knee);
    I(detector_source, vss) <+ ddt(detector_capacitance * V(detector_source, vss));
    I(detector_source, inp) <+ ddt(detector_gate * V(detector_source, inp));
    I(detector_source, fb) <+ ddt(detector_gate * V(detector_source, fb));
    detector_pair = detector_tail * pow(softplus(V(detector_source, vss) - lower - 1.0, 0.05) / (detector_tail / detector_gm), 2);
    I(detector_source, vss) <+ detector_pair + 1e-9 * V(detector_source, vss);
    // Both comparators mirror the fb side's diode, whose node lags as the amplifier's does.
    I(vss, detector_mirror) <+ on * 0.5 * detector_pair * (1 + steer(detector_gm * error / detector_tail));
    I(detector_mirror, vss) <+ detector_mirror_conductance * V(detector_mirror, vss);
    I(detector_mirror, vss) <+ ddt(detector_mirror_capacitance * V(detector_mirror, vss));
    detector_fb_side = detector_mirror_conductance * V(detector_mirror, vss);
    delta_up = 0.5 * detector_gm * between(common, up_low, up_middle, up_high);
    delta_down = 0.5 * detector_gm * between(common, down_low, down_middle, down_high);

    // Pull-up comparator: its mirror sinks the fb side from pull_up_n against a source of
    // I_det/2 + deltaI. At rest the clamp takes the excess and holds the node about its level
    // below vdd, short of the diode. A larger fb side lets the clamp go and swings the node
    // down until the diode takes the excess.
    I(up_gate, vss) <+ on * detector_fb_side * tanh(V(up_gate, vss) / knee);
    I(vdd, up_gate) <+ on * (0.5 * detector_tail + delta_up) * tanh(V(vdd, up_gate) / knee);
    I(vdd, up_gate) <+ ddt(up_capacitance * V(vdd, up_gate)) + 1e-9 * V(vdd, up_gate);
    i_up = 0.5 * up_beta * pow(softplus(V(vdd, up_gate) - up_threshold, diode_knee), 2);
    I(vdd, up_gate) <+ i_up;
    I(up_gate, vss) <+ on * clamp(up_clamp_level - V(vdd, up_gate), up_clamp_beta, up_clamp_limit, diode_knee);

    // pull-down comparator, the same about vss
    I(vdd, down_gate) <+ on * (0.5 * detector_tail - delta_down) * tanh(V(vdd, down_gate) / knee);
    I(down_gate, vss) <+ on * detector_fb_side * tanh(V(down_gate, vss) / knee);
    I(down_gate, vss) <+ ddt(down_capacitance * V(down_gate, vss)) + 1e-9 * V(down_gate, vss);
    i_down = 0.5 * down_beta * pow(softplus(V(down_gate, vss) - down_threshold, diode_knee), 2);
    I(down_gate, vss) <+ i_down;
    I(vdd, down_gate) <+ on * clamp(down_clamp_level - V(down_gate, vss), down_clamp_beta, down_clamp_limit, diode_knee);

    // each boost device K times its diode
    I(vdd_boost, out) <+ on * ratio_up * i_up * tanh(V(vdd_boost, out) / knee);
    I(out, vss_boost) <+ on * ratio_down * i_down * tanh(V(out, vss_boost) / knee);

    // the rest of both pairs' gate charge at the inputs
    I(inp, fb) <+ ddt(input_coupling * V(inp, fb));
    I(inp, vss) <+ ddt(input_capacitance * V(inp, vss));
    // A gate's leakage, so that the loop deck's first operating point finds both inputs.
    I(inp, vss) <+ 1e-12 * V(inp, vss);
    I(fb, vss) <+ 1e-12 * V(fb, vss);

    // Rest of the quiescent current, and the reference pin. The quiescent deck counts the
    // reference's own current, both comparator sources and the pull-down clamp at rest, which
    // the elements above already draw from vdd, so they are taken off here. The pull-down
    // clamp makes up what its source lacks, so together they draw I_det/2. The first stage
    // draws its inp side from vdd beside the tail, half a tail more than the transistors,
    // which can leave the rest below zero; it is kept so that the supply still balances.
    I(vdd, vss) <+ on * (quiescent - class_a - 1.5 * tail - 2 * detector_tail - delta_up - V(ibias, vss) / 100e3);
    I(ibias, vss) <+ V(ibias, vss) / 100e3;
  end
endmodule

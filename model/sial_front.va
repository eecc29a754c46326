// Behavioural model of the SIAL-Front current buffer as seen from its control logic.
`include "disciplines.vams"
`include "constants.vams"

module sial_front_model(vdd, vss, inp, inn, outp, outn, en, en_b, clamp, clamp_b,
                        sel4, sel3, sel2, sel1, sel0, selb4, selb3, selb2, selb1, selb0, ready,
                        alc_on, alc_on_b, pre, pre_b, trk, trk_b);

inout vdd, vss, inp, inn, outp, outn, ready;
input en, en_b, clamp, clamp_b, sel4, sel3, sel2, sel1, sel0, selb4, selb3, selb2, selb1, selb0;
input alc_on, alc_on_b, pre, pre_b, trk, trk_b;
electrical vdd, vss, inp, inn, outp, outn, en, en_b, clamp, clamp_b;
electrical sel4, sel3, sel2, sel1, sel0, selb4, selb3, selb2, selb1, selb0, ready;
electrical alc_on, alc_on_b, pre, pre_b, trk, trk_b;

// Input ports behind their on-switches, the filter states and the wake-up states. Each filter state
// carries a current as volts at 1 V per uA, so that the simulator's voltage tolerance stays near 1 pA.
electrical port_p, port_n;
electrical zdm_a, zdm_da, zdm_b, zdm_db;
electrical zcm_doublet, zcm_a, zcm_da, zcm_b, zcm_db;
electrical gain_a, gain_da, gain_b, gain_db;
electrical cm_state;
electrical bias_state, signal_state;
electrical alc_state;  // held differential input current of the ambient loop

// INPUT IMPEDANCE, DIFFERENTIAL MODE, PER INPUT
(* units="ohm", desc="differential-mode impedance of each input at low frequency" *)
parameter real zin_dm_ohm = 3.837 from (0:inf);
(* units="Hz", desc="real zero of the differential-mode impedance, where the loop gain starts to fall; negative for the right half plane" *)
parameter real zin_dm_zero_hz = 4.208e+04 exclude 0;
(* units="Hz", desc="natural frequency of the differential-mode impedance's zero pair" *)
parameter real zin_dm_zero_pair_hz = 2.654e+07 from (0:inf);
(* units="", desc="quality factor of that zero pair; negative for the right half plane" *)
parameter real zin_dm_zero_pair_q = 0.4942 exclude 0;
(* units="Hz", desc="natural frequency of the differential-mode impedance's low pole pair" *)
parameter real zin_dm_pole_hz = 1.41e+07 from (0:inf);
(* units="", desc="quality factor of the low pole pair (below 0.5 for two real poles)" *)
parameter real zin_dm_pole_q = 0.428 from (0:inf);
(* units="Hz", desc="natural frequency of the differential-mode impedance's high pole pair" *)
parameter real zin_dm_high_pole_hz = 1.426e+08 from (0:inf);
(* units="", desc="quality factor of the high pole pair" *)
parameter real zin_dm_high_pole_q = 0.6999 from (0:inf);

// INPUT IMPEDANCE, COMMON MODE
(* units="ohm", desc="common-mode impedance of each input at low frequency" *)
parameter real zin_cm_ohm = 4.23 from (0:inf);
(* units="Hz", desc="zero of the common-mode impedance's low-frequency doublet" *)
parameter real zin_cm_doublet_zero_hz = 3.816e+05 from (0:inf);
(* units="Hz", desc="pole of the common-mode impedance's low-frequency doublet, from the common-mode feedback" *)
parameter real zin_cm_doublet_pole_hz = 2.81e+05 from (0:inf);
(* units="Hz", desc="real zero of the common-mode impedance; negative for the right half plane" *)
parameter real zin_cm_zero_hz = 3.258e+04 exclude 0;
(* units="Hz", desc="natural frequency of the common-mode impedance's zero pair" *)
parameter real zin_cm_zero_pair_hz = 1.259e+07 from (0:inf);
(* units="", desc="quality factor of that zero pair; negative for the right half plane" *)
parameter real zin_cm_zero_pair_q = 1.002 exclude 0;
(* units="Hz", desc="natural frequency of the common-mode impedance's low pole pair" *)
parameter real zin_cm_pole_hz = 1.487e+07 from (0:inf);
(* units="", desc="quality factor of the low pole pair" *)
parameter real zin_cm_pole_q = 0.8933 from (0:inf);
(* units="Hz", desc="natural frequency of the common-mode impedance's high pole pair" *)
parameter real zin_cm_high_pole_hz = 6.24e+07 from (0:inf);
(* units="", desc="quality factor of the high pole pair" *)
parameter real zin_cm_high_pole_q = 0.465 from (0:inf);

// DIFFERENTIAL CURRENT GAIN
(* units="A/A", desc="(i(outp) - i(outn)) over (i(inp) - i(inn)) at low frequency" *)
parameter real gain_dc = 0.9992 from (0:inf);
(* units="Hz", desc="real zero of the current gain; negative for the right half plane" *)
parameter real gain_zero_hz = 2.414e+07 exclude 0;
(* units="Hz", desc="natural frequency of the current gain's zero pair" *)
parameter real gain_zero_pair_hz = 9e+07 from (0:inf);
(* units="", desc="quality factor of that zero pair; negative for the right half plane" *)
parameter real gain_zero_pair_q = -0.3532 exclude 0;
(* units="Hz", desc="natural frequency of the current gain's low pole pair" *)
parameter real gain_pole_hz = 8.904e+06 from (0:inf);
(* units="", desc="quality factor of the low pole pair (below 0.5 for two real poles)" *)
parameter real gain_pole_q = 0.4974 from (0:inf);
(* units="Hz", desc="natural frequency of the current gain's high pole pair" *)
parameter real gain_high_pole_hz = 1.833e+08 from (0:inf);
(* units="", desc="quality factor of the high pole pair" *)
parameter real gain_high_pole_q = 0.714 from (0:inf);
(* units="1/A", desc="relative fall of the large-signal gain per ampere of differential input current; negative for a rise" *)
parameter real gain_compression_per_a = 8.084;

// COMMON-MODE INPUT CURRENT TO DIFFERENTIAL OUTPUT
(* units="A/A", desc="(i(outp) - i(outn)) over the current into each input at 100 kHz, signed, rising with frequency" *)
parameter real cm_to_dm_at_100khz = -9.83e-05;
(* units="Hz", desc="pole that ends the rise of the common-mode path" *)
parameter real cm_to_dm_pole_hz = 3.715e+06 from (0:inf);

// OFFSET AND TRIM
(* units="A", desc="differential output current i(outp) - i(outn) at trim code 0, dark, full bias" *)
parameter real offset_at_code_zero = 2.499e-08;
(* units="A", desc="signed change of the differential output current per trim code at full bias" *)
parameter real trim_step = 5.009e-08;

// INPUT OPERATING POINT AND CLAMP
(* units="V", desc="DC level of inp and inn when enabled" *)
parameter real input_level_v = 0.2558 from (0:inf);
(* units="ohm", desc="resistance of each clamp from an input to vss and between the inputs, estimated for the 1u/0.13u switches" *)
parameter real clamp_resistance_ohm = 1e3 from (0:inf);
(* units="ohm", desc="series resistance of each input port while enabled and released" *)
parameter real port_on_resistance_ohm = 1e-3 from (0:inf);
(* units="S", desc="conductance of each output to vss" *)
parameter real output_conductance_s = 1e-9 from [0:inf);

// SUPPLY CURRENT
(* units="A", desc="supply current of the analog blocks enabled and dark, without the control logic" *)
parameter real supply_current_a = 0.0002231 from [0:inf);
(* units="A", desc="supply current of the analog blocks in power-down, without the control logic" *)
parameter real supply_current_pd_a = 1.506e-08 from [0:inf);

// WAKE-UP AND POWER-DOWN
(* units="s", desc="time constant of the bias state rising after enable" *)
parameter real bias_rise_s = 7.783e-08 from (0:inf);
(* units="s", desc="time constant of the bias state falling in power-down" *)
parameter real bias_fall_s = 20e-9 from (0:inf);
(* units="", desc="bias state above which ready is raised" *)
parameter real ready_level = 0.9 from (0:1);
(* units="s", desc="time constant of the signal path settling once the clamp is released" *)
parameter real signal_settle_s = 1.831e-07 from (0:inf);
(* units="ohm", desc="output resistance of the ready driver" *)
parameter real ready_resistance_ohm = 1e3 from (0:inf);
(* units="V", desc="width of the tanh threshold of the logic inputs" *)
parameter real logic_width_v = 0.03 from (0:inf);

// AMBIENT-LIGHT CANCELLATION
(* units="s", desc="first-order time constant of the ambient loop acquiring a 10 uA step of differential input current while tracking" *)
parameter real alc_tau_s = 6.641e-07 from (0:inf);
(* units="A/s", desc="rate of change of the differential output current in hold, from the hold node's leakage" *)
parameter real alc_droop_a_per_s = 5.341e-05;
(* units="A", desc="differential output current at trim code 0 in hold after tracking 10 uA of ambient" *)
parameter real alc_residual_a = -8.246e-09;
(* units="s", desc="time constant of the hold node returning to the standing current while precharged or off" *)
parameter real alc_precharge_s = 1e-6 from (0:inf);
(* units="A", desc="supply current of the ambient loop while on, without the held current" *)
parameter real alc_supply_current_a = 1.052e-05 from [0:inf);

real supply, half, scale;
real enable, clamped, released, bias, signal;
real steer_p, steer_n, code;
real port_gp, port_gn, current_p, current_n, current_dm, current_cm, compressed;
real wa, wb, q, nz1, nz2, nz3;
real zdm_b2, zdm_b3, zdm_out;
real zcm_in, zcm_b2, zcm_b3, zcm_out;
real gain_b2, gain_b3, gain_out;
real cm_out, output_dm, ready_target;
real alc, tracking, precharging, held, alc_rate;

analog function real high;
    input level, threshold, width;
    real level, threshold, width;
    high = 0.5 * (1 + tanh((level - threshold) / width));
endfunction

analog begin
    scale = 1e6;
    supply = V(vdd, vss);
    half = 0.5 * supply;

    // LOGIC INPUTS
    enable = high(V(en, vss), half, logic_width_v) * (1 - high(V(en_b, vss), half, logic_width_v));
    clamped = high(V(clamp, vss), half, logic_width_v) * (1 - high(V(clamp_b, vss), half, logic_width_v));
    alc = high(V(alc_on, vss), half, logic_width_v) * (1 - high(V(alc_on_b, vss), half, logic_width_v));
    precharging = high(V(pre, vss), half, logic_width_v) * (1 - high(V(pre_b, vss), half, logic_width_v));
    tracking = high(V(trk, vss), half, logic_width_v) * (1 - high(V(trk_b, vss), half, logic_width_v));

    // BIAS AND SIGNAL STATES
    bias = V(bias_state);
    signal = V(signal_state);
    I(bias_state) <+ ddt(V(bias_state)) - (enable - bias) * (enable / bias_rise_s + (1 - enable) / bias_fall_s);
    released = (1 - clamped) * bias;
    I(signal_state) <+ ddt(V(signal_state)) - (released - signal) / signal_settle_s;

    // READY
    ready_target = supply * high(bias, ready_level, 0.01) * enable;
    I(ready, vss) <+ (V(ready, vss) - ready_target) / ready_resistance_ohm;

    // TRIM CODE
    // A bit steers into inp while its selb is low and into inn while its sel is low.
    steer_p = 16 * (1 - high(V(selb4, vss), half, logic_width_v)) + 8 * (1 - high(V(selb3, vss), half, logic_width_v))
            + 4 * (1 - high(V(selb2, vss), half, logic_width_v)) + 2 * (1 - high(V(selb1, vss), half, logic_width_v))
            + (1 - high(V(selb0, vss), half, logic_width_v));
    steer_n = 16 * (1 - high(V(sel4, vss), half, logic_width_v)) + 8 * (1 - high(V(sel3, vss), half, logic_width_v))
            + 4 * (1 - high(V(sel2, vss), half, logic_width_v)) + 2 * (1 - high(V(sel1, vss), half, logic_width_v))
            + (1 - high(V(sel0, vss), half, logic_width_v));
    code = 0.5 * (steer_p - steer_n - 1);

    // INPUT PORTS
    // The port conducts only while biased and released, so the clamp alone holds the inputs otherwise.
    port_gp = released / port_on_resistance_ohm + 1e-12;
    port_gn = port_gp;
    I(inp, port_p) <+ port_gp * V(inp, port_p);
    I(inn, port_n) <+ port_gn * V(inn, port_n);
    current_p = port_gp * V(inp, port_p);
    current_n = port_gn * V(inn, port_n);
    current_dm = 0.5 * (current_p - current_n);
    current_cm = 0.5 * (current_p + current_n);

    // AMBIENT LOOP
    // The held current is sunk at inp and sourced from vdd into inn, so the port carries the rest. While
    // tracking, the loop drives the port's differential current towards the input-referred share of the
    // offset, which leaves alc_residual_a at the output. The hold is the track conductance turning off.
    held = V(alc_state) / scale;
    alc_rate = alc * (tracking * (current_dm + (offset_at_code_zero - alc_residual_a) / (2 * gain_dc)) / alc_tau_s
                      - (1 - tracking) * (1 - precharging) * alc_droop_a_per_s / (2 * gain_dc))
             - (1 - alc * (1 - precharging)) * held / alc_precharge_s;
    I(alc_state) <+ ddt(V(alc_state)) - scale * alc_rate;
    I(inp, vss) <+ alc * held;
    I(vdd, inn) <+ alc * held;

    // CLAMPS
    I(inp, vss) <+ clamped * V(inp, vss) / clamp_resistance_ohm;
    I(inn, vss) <+ clamped * V(inn, vss) / clamp_resistance_ohm;
    I(inp, inn) <+ clamped * V(inp, inn) / clamp_resistance_ohm;

    // DIFFERENTIAL-MODE IMPEDANCE
    // Two pole pairs in cascade, a and b, each with its state and its derivative over the pair's
    // angular frequency; the numerator is then a sum of the second pair's derivatives.
    wa = `M_TWO_PI * zin_dm_pole_hz;
    wb = `M_TWO_PI * zin_dm_high_pole_hz;
    I(zdm_a) <+ ddt(V(zdm_a)) / wa - V(zdm_da);
    I(zdm_da) <+ ddt(V(zdm_da)) / wa - (scale * current_dm - V(zdm_a) - V(zdm_da) / zin_dm_pole_q);
    I(zdm_b) <+ ddt(V(zdm_b)) / wb - V(zdm_db);
    I(zdm_db) <+ ddt(V(zdm_db)) / wb - (V(zdm_a) - V(zdm_b) - V(zdm_db) / zin_dm_high_pole_q);
    zdm_b2 = wb * wb * (V(zdm_a) - V(zdm_b) - V(zdm_db) / zin_dm_high_pole_q);
    zdm_b3 = wb * wb * (wa * V(zdm_da) - wb * V(zdm_db) - zdm_b2 / (wb * zin_dm_high_pole_q));
    q = `M_TWO_PI * zin_dm_zero_pair_hz;
    nz1 = 1 / (`M_TWO_PI * zin_dm_zero_hz) + 1 / (q * zin_dm_zero_pair_q);
    nz2 = 1 / (q * q) + 1 / (`M_TWO_PI * zin_dm_zero_hz * q * zin_dm_zero_pair_q);
    nz3 = 1 / (`M_TWO_PI * zin_dm_zero_hz * q * q);
    zdm_out = zin_dm_ohm / scale * (V(zdm_b) + nz1 * wb * V(zdm_db) + nz2 * zdm_b2 + nz3 * zdm_b3);

    // COMMON-MODE IMPEDANCE
    // The doublet comes first: (1 + s/wdz) / (1 + s/wdp) on the input current.
    wa = `M_TWO_PI * zin_cm_doublet_pole_hz;
    I(zcm_doublet) <+ ddt(V(zcm_doublet)) / wa - (scale * current_cm - V(zcm_doublet));
    zcm_in = V(zcm_doublet) + zin_cm_doublet_pole_hz / zin_cm_doublet_zero_hz * (scale * current_cm - V(zcm_doublet));
    wa = `M_TWO_PI * zin_cm_pole_hz;
    wb = `M_TWO_PI * zin_cm_high_pole_hz;
    I(zcm_a) <+ ddt(V(zcm_a)) / wa - V(zcm_da);
    I(zcm_da) <+ ddt(V(zcm_da)) / wa - (zcm_in - V(zcm_a) - V(zcm_da) / zin_cm_pole_q);
    I(zcm_b) <+ ddt(V(zcm_b)) / wb - V(zcm_db);
    I(zcm_db) <+ ddt(V(zcm_db)) / wb - (V(zcm_a) - V(zcm_b) - V(zcm_db) / zin_cm_high_pole_q);
    zcm_b2 = wb * wb * (V(zcm_a) - V(zcm_b) - V(zcm_db) / zin_cm_high_pole_q);
    zcm_b3 = wb * wb * (wa * V(zcm_da) - wb * V(zcm_db) - zcm_b2 / (wb * zin_cm_high_pole_q));
    q = `M_TWO_PI * zin_cm_zero_pair_hz;
    nz1 = 1 / (`M_TWO_PI * zin_cm_zero_hz) + 1 / (q * zin_cm_zero_pair_q);
    nz2 = 1 / (q * q) + 1 / (`M_TWO_PI * zin_cm_zero_hz * q * zin_cm_zero_pair_q);
    nz3 = 1 / (`M_TWO_PI * zin_cm_zero_hz * q * q);
    zcm_out = zin_cm_ohm / scale * (V(zcm_b) + nz1 * wb * V(zcm_db) + nz2 * zcm_b2 + nz3 * zcm_b3);

    // INPUT VOLTAGES
    V(port_p, vss) <+ bias * input_level_v + zcm_out + zdm_out;
    V(port_n, vss) <+ bias * input_level_v + zcm_out - zdm_out;

    // DIFFERENTIAL CURRENT GAIN
    compressed = current_dm * (1 - gain_compression_per_a * abs(current_dm));
    wa = `M_TWO_PI * gain_pole_hz;
    wb = `M_TWO_PI * gain_high_pole_hz;
    I(gain_a) <+ ddt(V(gain_a)) / wa - V(gain_da);
    I(gain_da) <+ ddt(V(gain_da)) / wa - (scale * compressed - V(gain_a) - V(gain_da) / gain_pole_q);
    I(gain_b) <+ ddt(V(gain_b)) / wb - V(gain_db);
    I(gain_db) <+ ddt(V(gain_db)) / wb - (V(gain_a) - V(gain_b) - V(gain_db) / gain_high_pole_q);
    gain_b2 = wb * wb * (V(gain_a) - V(gain_b) - V(gain_db) / gain_high_pole_q);
    gain_b3 = wb * wb * (wa * V(gain_da) - wb * V(gain_db) - gain_b2 / (wb * gain_high_pole_q));
    q = `M_TWO_PI * gain_zero_pair_hz;
    nz1 = 1 / (`M_TWO_PI * gain_zero_hz) + 1 / (q * gain_zero_pair_q);
    nz2 = 1 / (q * q) + 1 / (`M_TWO_PI * gain_zero_hz * q * gain_zero_pair_q);
    nz3 = 1 / (`M_TWO_PI * gain_zero_hz * q * q);
    gain_out = 2 * gain_dc / scale * (V(gain_b) + nz1 * wb * V(gain_db) + nz2 * gain_b2 + nz3 * gain_b3);

    // COMMON-MODE PATH
    // A derivative of the common-mode current that rolls off at cm_to_dm_pole_hz.
    wa = `M_TWO_PI * cm_to_dm_pole_hz;
    I(cm_state) <+ ddt(V(cm_state)) / wa - (scale * current_cm - V(cm_state));
    cm_out = cm_to_dm_at_100khz * sqrt(1 + pow(1e5 / cm_to_dm_pole_hz, 2)) / (`M_TWO_PI * 1e5)
           * wa * (current_cm - V(cm_state) / scale);

    // OUTPUTS
    // Currents leave outp and outn into the next stage.
    output_dm = signal * (gain_out + cm_out + offset_at_code_zero + trim_step * code);
    I(outp, vss) <+ -0.5 * output_dm + output_conductance_s * V(outp, vss);
    I(outn, vss) <+ 0.5 * output_dm + output_conductance_s * V(outn, vss);

    // SUPPLY
    I(vdd, vss) <+ supply_current_pd_a + bias * (supply_current_a - supply_current_pd_a + alc * alc_supply_current_a);
end

endmodule

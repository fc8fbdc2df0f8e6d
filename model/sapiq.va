// Baseband-equivalent model of the Sapiq front-end: IM2 of both mixers against trim code and mismatch, and the sense chain.
`include "disciplines.vams"

module sapiq_model(ti0, ti1, ti2, ti3, ti4, ti5, tq0, tq1, tq2, tq3, tq4, tq5,
                   cal_en, sel_q, az, blk_en, noise, sense, code_i, code_q, cycles,
                   iip2_i, iip2_q, peak_i, peak_q, shift_i, shift_q, gain, iip3,
                   null_i, null_q, peak_fine_i, peak_fine_q);
  input ti0, ti1, ti2, ti3, ti4, ti5, tq0, tq1, tq2, tq3, tq4, tq5, cal_en, sel_q, az, blk_en, noise;
  output sense, code_i, code_q, cycles, iip2_i, iip2_q, peak_i, peak_q, shift_i, shift_q, gain, iip3;
  output null_i, null_q, peak_fine_i, peak_fine_q;
  electrical ti0, ti1, ti2, ti3, ti4, ti5, tq0, tq1, tq2, tq3, tq4, tq5, cal_en, sel_q, az, blk_en, noise;
  electrical sense, code_i, code_q, cycles, iip2_i, iip2_q, peak_i, peak_q, shift_i, shift_q, gain, iip3;
  electrical null_i, null_q, peak_fine_i, peak_fine_q;
  electrical lpf_i, lpf_q, store;

  // CORNER COEFFICIENTS
  parameter real logic_threshold = 0.5;
  parameter real clock_period = 50e-9;
  parameter real a_rx = 1.0;            // V at the mixer input for one 0 dBm tone, receive mode
  parameter real gain_low = 3.0;        // mixer conversion gain, from its input to its output, -40 dBm tones
  parameter real k3 = 1.0;              // V of IM3 at the output per V^3 of one tone at the mixer input
  parameter real blocker = 0.1;         // blocker amplitude at the mixer input, calibration mode
  parameter real shift_base = 0.0;      // shift of a mixer with no mismatch
  parameter real shift_switch_delvto = 0.0;   // V per V, switch_0p
  parameter real shift_switch_factuo = 0.0;   // V per unit factuo, switch_0p
  parameter real shift_load = 0.0;      // V per unit relative rise of the p load
  parameter real cm_step = 0.0;         // common-mode move of the mixer outputs, blocker on
  parameter real cm_residual = 0.0;     // differential residual of the sense path per volt of common mode
  parameter real onset_i = 0.0;         // input-referred error at the latch that the blocker's onset leaves, I
  parameter real onset_q = 0.0;
  parameter real load = 266.0;
  parameter real upper_p = 159.0;
  parameter real unit_p = 48e3;
  parameter real upper_n = 159.0;
  parameter real unit_n = 48e3;
  parameter real trim_beat_re = 1.0;    // trim step at 20 MHz over the step at DC
  parameter real trim_beat_im = 0.0;
  parameter real load_beat_re = 1.0;    // load skew at 20 MHz over the skew at DC
  parameter real load_beat_im = 0.0;
  parameter real load_current = 1.2e-3;
  // Receive-mode beat of each mechanism, in the trim's frame (see RECEIVE MODE AT THE 20 MHZ BEAT).
  // With beat_by_mechanism at 0 the draw's beat is load_beat times its DC shift.
  parameter real beat_by_mechanism = 0;
  parameter real beat_base_re = 0.0, beat_base_im = 0.0;
  parameter real beat_switch_delvto_re = 0.0, beat_switch_delvto_im = 0.0;   // per V
  parameter real beat_switch_factuo_re = 0.0, beat_switch_factuo_im = 0.0;
  parameter real beat_load_re = 0.0, beat_load_im = 0.0;
  parameter real tau_lpf = 1.6e-6;
  parameter real tau_az = 0.1e-6;
  parameter real preamp_gain = 1000.0;

  // DRAW
  // Deviations of one draw, named as model/draws.py names the devices; resistors are relative.
  // The transconductors' deviations are not among them (see SHIFT OF THE DRAW).
  (* type="instance" *) parameter real i_switch_0p_delvto = 0.0, i_switch_0n_delvto = 0.0, i_switch_1p_delvto = 0.0, i_switch_1n_delvto = 0.0;
  (* type="instance" *) parameter real i_switch_0p_factuo = 0.0, i_switch_0n_factuo = 0.0, i_switch_1p_factuo = 0.0, i_switch_1n_factuo = 0.0;
  (* type="instance" *) parameter real i_load_p_upper = 0.0, i_load_p_lower = 0.0, i_load_n_upper = 0.0, i_load_n_lower = 0.0;
  (* type="instance" *) parameter real i_unit_p0 = 0.0, i_unit_p1 = 0.0, i_unit_p2 = 0.0, i_unit_p3 = 0.0, i_unit_p4 = 0.0;
  (* type="instance" *) parameter real i_unit_n0 = 0.0, i_unit_n1 = 0.0, i_unit_n2 = 0.0, i_unit_n3 = 0.0, i_unit_n4 = 0.0;
  (* type="instance" *) parameter real q_switch_0p_delvto = 0.0, q_switch_0n_delvto = 0.0, q_switch_1p_delvto = 0.0, q_switch_1n_delvto = 0.0;
  (* type="instance" *) parameter real q_switch_0p_factuo = 0.0, q_switch_0n_factuo = 0.0, q_switch_1p_factuo = 0.0, q_switch_1n_factuo = 0.0;
  (* type="instance" *) parameter real q_load_p_upper = 0.0, q_load_p_lower = 0.0, q_load_n_upper = 0.0, q_load_n_lower = 0.0;
  (* type="instance" *) parameter real q_unit_p0 = 0.0, q_unit_p1 = 0.0, q_unit_p2 = 0.0, q_unit_p3 = 0.0, q_unit_p4 = 0.0;
  (* type="instance" *) parameter real q_unit_n0 = 0.0, q_unit_n1 = 0.0, q_unit_n2 = 0.0, q_unit_n3 = 0.0, q_unit_n4 = 0.0;
  (* type="instance" *) parameter real sense_offset = 0.0;    // input-referred, after auto-zero

  // TRIM
  // Shunt units of magnitude code m on one load: bit k holds 2^k units, each off by its own deviation.
  analog function real shunts;
    input m, d0, d1, d2, d3, d4;
    integer m; real d0, d1, d2, d3, d4;
    shunts = (m % 2) / (1 + d0) + 2 * ((m / 2) % 2) / (1 + d1) + 4 * ((m / 4) % 2) / (1 + d2)
          + 8 * ((m / 8) % 2) / (1 + d3) + 16 * ((m / 16) % 2) / (1 + d4);
  endfunction

  // The shunts span the upper part of the load: dR = upper^2 / (upper + unit / n).
  analog function real drop;
    input n, upper, unit;
    real n, upper, unit;
    drop = upper * upper * n / (upper * n + unit);
  endfunction

  // Signed code whose nominal drop gives the trim, the inverse of drop on either load. A trim
  // at or past the upper part of the load is out of reach and gives +-1000.
  analog function real code_of;
    input trim, load, upper_p, unit_p, upper_n, unit_n;
    real trim, load, upper_p, unit_p, upper_n, unit_n, span;
    begin
      span = abs(trim) * load;
      if (trim <= 0)
        code_of = span < upper_p ? span * unit_p / (upper_p * (upper_p - span)) : 1000;
      else
        code_of = span < upper_n ? -span * unit_n / (upper_n * (upper_n - span)) : -1000;
    end
  endfunction

  // IIP2 of a mixer from its shift at the beat: the IM2 of two tones of amplitude u is
  // 2 shift (u / blocker)^2 against a fundamental of gain u.
  analog function real intercept2;
    input beat_re, beat_im, g, b, a;
    real beat_re, beat_im, g, b, a;
    intercept2 = 20 * log(g * b * b / (2 * sqrt(beat_re * beat_re + beat_im * beat_im) + 1e-30) / a);
  endfunction

  integer bits_i, bits_q, sign_i, sign_q, m, s, best_i, best_q;
  real draw_beat_re_i, draw_beat_im_i, draw_beat_re_q, draw_beat_im_q, skew, delvto, factuo;
  real draw_i, draw_q, trim_i, trim_q, trial, dc_i, dc_q, beat_re, beat_im, iip2, best, level_i, level_q;
  real blk, sel, pre;

  analog begin
    // CODES FROM THE LOGIC
    bits_i = (V(ti0) > logic_threshold) + 2 * (V(ti1) > logic_threshold) + 4 * (V(ti2) > logic_threshold)
           + 8 * (V(ti3) > logic_threshold) + 16 * (V(ti4) > logic_threshold);
    bits_q = (V(tq0) > logic_threshold) + 2 * (V(tq1) > logic_threshold) + 4 * (V(tq2) > logic_threshold)
           + 8 * (V(tq3) > logic_threshold) + 16 * (V(tq4) > logic_threshold);
    sign_i = V(ti5) > logic_threshold;
    sign_q = V(tq5) > logic_threshold;
    V(code_i) <+ sign_i ? -bits_i : bits_i;
    V(code_q) <+ sign_q ? -bits_q : bits_q;

    // CLOCK CYCLES IN CALIBRATION MODE
    I(cycles) <+ clock_period * ddt(V(cycles)) + 1e-15 * V(cycles) - (V(cal_en) > logic_threshold);

    // SHIFT OF THE DRAW AT CODE ZERO
    // One device of each class was run; the others follow by the cell's symmetry. Swapping p
    // and n flips the shift, while swapping the two pairs (rf and LO inverted) keeps it. The
    // transconductors map onto themselves when p and n swap, so they add nothing.
    delvto = i_switch_0p_delvto - i_switch_0n_delvto + i_switch_1p_delvto - i_switch_1n_delvto;
    factuo = i_switch_0p_factuo - i_switch_0n_factuo + i_switch_1p_factuo - i_switch_1n_factuo;
    skew = (upper_p * i_load_p_upper + (load - upper_p) * i_load_p_lower
            - upper_n * i_load_n_upper - (load - upper_n) * i_load_n_lower) / load;
    draw_i = shift_base + shift_switch_delvto * delvto + shift_switch_factuo * factuo + shift_load * skew;

    // BEAT OF THE DRAW AT CODE ZERO
    // By mechanism, with the same symmetry as the shift, or else the shape of a load skew.
    if (beat_by_mechanism > 0.5) begin
      draw_beat_re_i = beat_base_re + beat_switch_delvto_re * delvto + beat_switch_factuo_re * factuo + beat_load_re * skew;
      draw_beat_im_i = beat_base_im + beat_switch_delvto_im * delvto + beat_switch_factuo_im * factuo + beat_load_im * skew;
    end else begin
      draw_beat_re_i = load_beat_re * draw_i;
      draw_beat_im_i = load_beat_im * draw_i;
    end

    delvto = q_switch_0p_delvto - q_switch_0n_delvto + q_switch_1p_delvto - q_switch_1n_delvto;
    factuo = q_switch_0p_factuo - q_switch_0n_factuo + q_switch_1p_factuo - q_switch_1n_factuo;
    skew = (upper_p * q_load_p_upper + (load - upper_p) * q_load_p_lower
            - upper_n * q_load_n_upper - (load - upper_n) * q_load_n_lower) / load;
    draw_q = shift_base + shift_switch_delvto * delvto + shift_switch_factuo * factuo + shift_load * skew;
    if (beat_by_mechanism > 0.5) begin
      draw_beat_re_q = beat_base_re + beat_switch_delvto_re * delvto + beat_switch_factuo_re * factuo + beat_load_re * skew;
      draw_beat_im_q = beat_base_im + beat_switch_delvto_im * delvto + beat_switch_factuo_im * factuo + beat_load_im * skew;
    end else begin
      draw_beat_re_q = load_beat_re * draw_q;
      draw_beat_im_q = load_beat_im * draw_q;
    end

    // TRIM, RELATIVE TO THE LOAD
    // Sign 0 shunts the p load, which lowers it and raises bb_p.
    if (sign_i)
      trim_i = drop(shunts(bits_i, i_unit_n0, i_unit_n1, i_unit_n2, i_unit_n3, i_unit_n4), upper_n, unit_n) / load;
    else
      trim_i = -drop(shunts(bits_i, i_unit_p0, i_unit_p1, i_unit_p2, i_unit_p3, i_unit_p4), upper_p, unit_p) / load;
    if (sign_q)
      trim_q = drop(shunts(bits_q, q_unit_n0, q_unit_n1, q_unit_n2, q_unit_n3, q_unit_n4), upper_n, unit_n) / load;
    else
      trim_q = -drop(shunts(bits_q, q_unit_p0, q_unit_p1, q_unit_p2, q_unit_p3, q_unit_p4), upper_p, unit_p) / load;

    dc_i = draw_i + shift_load * trim_i;
    dc_q = draw_q + shift_load * trim_q;
    V(shift_i) <+ dc_i;
    V(shift_q) <+ dc_q;

    // SENSE INPUTS
    // The code steps the load DC by the load current times its drop; the blocker adds its
    // shift, what the sense path lets through of its common-mode step and the error that its
    // onset leaves at the latch.
    blk = V(blk_en) > logic_threshold;
    sel = V(sel_q) > logic_threshold;
    level_i = -load_current * load * trim_i + blk * (dc_i + cm_step * cm_residual + onset_i);
    level_q = -load_current * load * trim_q + blk * (dc_q + cm_step * cm_residual + onset_q);

    // RECEIVE MODE AT THE 20 MHZ BEAT
    beat_re = draw_beat_re_i + trim_beat_re * shift_load * trim_i;
    beat_im = draw_beat_im_i + trim_beat_im * shift_load * trim_i;
    V(iip2_i) <+ intercept2(beat_re, beat_im, gain_low, blocker, a_rx);
    beat_re = draw_beat_re_q + trim_beat_re * shift_load * trim_q;
    beat_im = draw_beat_im_q + trim_beat_im * shift_load * trim_q;
    V(iip2_q) <+ intercept2(beat_re, beat_im, gain_low, blocker, a_rx);

    // PEAK OF IIP2 OVER EVERY CODE
    best = -1e9;
    best_i = 0;
    for (s = 0; s < 2; s = s + 1)
      for (m = 0; m < 32; m = m + 1) begin
        if (s)
          trial = drop(shunts(m, i_unit_n0, i_unit_n1, i_unit_n2, i_unit_n3, i_unit_n4), upper_n, unit_n) / load;
        else
          trial = -drop(shunts(m, i_unit_p0, i_unit_p1, i_unit_p2, i_unit_p3, i_unit_p4), upper_p, unit_p) / load;
        iip2 = intercept2(draw_beat_re_i + trim_beat_re * shift_load * trial,
                          draw_beat_im_i + trim_beat_im * shift_load * trial, gain_low, blocker, a_rx);
        if (iip2 > best) begin
          best = iip2;
          best_i = s ? -m : m;
        end
      end
    best = -1e9;
    best_q = 0;
    for (s = 0; s < 2; s = s + 1)
      for (m = 0; m < 32; m = m + 1) begin
        if (s)
          trial = drop(shunts(m, q_unit_n0, q_unit_n1, q_unit_n2, q_unit_n3, q_unit_n4), upper_n, unit_n) / load;
        else
          trial = -drop(shunts(m, q_unit_p0, q_unit_p1, q_unit_p2, q_unit_p3, q_unit_p4), upper_p, unit_p) / load;
        iip2 = intercept2(draw_beat_re_q + trim_beat_re * shift_load * trial,
                          draw_beat_im_q + trim_beat_im * shift_load * trial, gain_low, blocker, a_rx);
        if (iip2 > best) begin
          best = iip2;
          best_q = s ? -m : m;
        end
      end
    V(peak_i) <+ best_i;
    V(peak_q) <+ best_q;

    // NULL AND PEAK AS FRACTIONAL CODES
    // The DC null zeroes draw + shift_load trim. The beat is linear in the trim, so its magnitude
    // is least where the trim's part cancels the draw's part along the trim's phase.
    if (abs(shift_load) > 1e-30) begin
      V(null_i) <+ code_of(-draw_i / shift_load, load, upper_p, unit_p, upper_n, unit_n);
      V(null_q) <+ code_of(-draw_q / shift_load, load, upper_p, unit_p, upper_n, unit_n);
      trial = shift_load * (trim_beat_re * trim_beat_re + trim_beat_im * trim_beat_im) + 1e-30;
      V(peak_fine_i) <+ code_of(-(draw_beat_re_i * trim_beat_re + draw_beat_im_i * trim_beat_im) / trial,
                                load, upper_p, unit_p, upper_n, unit_n);
      V(peak_fine_q) <+ code_of(-(draw_beat_re_q * trim_beat_re + draw_beat_im_q * trim_beat_im) / trial,
                                load, upper_p, unit_p, upper_n, unit_n);
    end else begin
      V(null_i) <+ 1000;
      V(null_q) <+ 1000;
      V(peak_fine_i) <+ 1000;
      V(peak_fine_q) <+ 1000;
    end

    // GAIN AND IIP3, RECEIVE MODE
    // Gain is referred to the available peak volts of the 100 ohm source, sqrt(0.2) V at 0 dBm.
    // Two tones of amplitude u at the mixer input give gain_low u of each tone and k3 u^3 of IM3,
    // which meet at u^2 = gain_low / k3.
    V(gain) <+ 20 * log(gain_low * a_rx / sqrt(0.2));
    V(iip3) <+ 10 * log(gain_low / k3 / (a_rx * a_rx));

    // SENSE LOW-PASS, ONE A CHANNEL
    I(lpf_i) <+ V(lpf_i) - level_i + tau_lpf * ddt(V(lpf_i));
    I(lpf_q) <+ V(lpf_q) - level_q + tau_lpf * ddt(V(lpf_q));

    // MUX, NOISE AND AUTO-ZERO
    // While az is high the stored level follows the preamp input; when it falls the level
    // and its noise stay, so a comparison differences two noisy levels.
    pre = (1 - sel) * V(lpf_i) + sel * V(lpf_q) + V(noise);
    I(store) <+ tau_az * ddt(V(store)) + (V(az) > logic_threshold ? 1.0 : 1e-12) * (V(store) - pre);
    V(sense) <+ preamp_gain * (pre - V(store) + sense_offset);
  end
endmodule

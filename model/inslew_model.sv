// inslew_model: real-number model of the Inslew gain-of-2 sample-and-amplify stage
//
// clk high is p1 (sampling), clk low is p2 (amplify); hold acts as clk held in its p1 half.
//   p1:  out = vcm + vos_ota (the OTA in unity gain); Cs tracks the selected input.
//   clk fall (p1a): the charge is frozen. Through the bootswitch, with the OTA holding x against the current into
//        Cs, the sample bends with the input u = vin - vcm, and lags and bends with its slope s = dvin/dt:
//          vs = vin - e2 u^2 - (tau0 + tau1 u + tau2 u^2) s - d2 s^2
//        e2 is static; the slope terms come from sines of two frequencies, since on one sine s^2 is a static u^2.
//        tau1 and tau2 hold the lag that the read shows beyond the sample on Cs, as charge onto x in the gap.
//   p2:  the charge moves to Cf. The settled output solves
//          out = vcm + vos + g0 (vs - vcm) - ib (vid(out) - vid(out_p1))
//        where vid(out) = sum c_k (out - 0.9)^k, k = 0..8, is the OTA's differential input that holds its output at out
//        (its DC transfer, inverted) and ib = 1 / beta the amplify network's noise gain.
//        After the gap the output starts from out_p1 + gap0 + gap1 (vs - vcm) + gap_s s (the input keeps moving
//        Cs's bottom plate after the p1a fall, and the open-loop OTA carries that), slews at sr_rise or sr_fall toward
//        the settled value and settles with one time constant tau_s once the distance is below sr tau_s. A fall of
//        F volts from the start leaves a slow tail (k1_tail F + k2_tail F^2 + k3_tail F^3 + ks_tail s^2)
//        exp(-t / tau_tail), t from the start of amplify: the folded cascode's recovery from a falling slew (static:
//        the slow sine of the fit holds it), and from the OTA's open-loop excursion in the gap, which follows the
//        input's move after the p1a fall; it sets the residual at the read.
//   clk rise: out is valid, and holds until the gap has passed; then it returns to out_p1.
// tsel is latched while p2 is on and selects atest_in in place of vin. atest_out follows out while aten is high.
// Parameters: typical values below; +inslew_params=FILE reads "name value" lines over them at time 0.

`timescale 1ns / 1ps

module inslew_model (
    input  real  vin,
    input  real  vcm,
    input  real  atest_in,
    input  logic clk,
    input  logic hold,
    input  logic tsel,
    input  logic aten,
    output real  out,
    output real  atest_out
);

  // parameters of the stage, typical values (tt, 1.8 V, 27 C; overwritten by the parameter file)
  real g0 = 2.0;          // charge gain Cs / Cf
  real vos = 0.0;         // stage offset at out = vcm, V
  real ib = 3.2;          // 1 / beta of the amplify network
  real c[0:8] = '{0.0, 2.5e-4, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};  // OTA input that holds out, V/V^k
  real tau0 = 0.22;       // tracking delay, ns: tau0 + tau1 u + tau2 u^2, u = vin - vcm
  real tau1 = 0.0;        // ns/V
  real tau2 = 0.0;        // ns/V^2
  real d2 = 0.0;          // sample error from the square of the input slope, V / (V/ns)^2
  real e2 = 0.0;          // static bend of the sample, V/V^2
  real gap0 = 0.13;       // output excursion in the gap before amplify, V, at vs = vcm
  real gap1 = 0.0;        // its change with vs - vcm, V/V
  real gap_s = 0.0;       // and with the input slope at sampling, V / (V/ns)
  real sr_rise = 0.085;   // slew rates of the amplify loop, V/ns
  real sr_fall = 0.075;
  real tau_s = 1.5;       // settling time constant of the amplify loop, ns
  real k1_tail = 0.0;     // slow tail after a fall F: (k1_tail F + k2_tail F^2 + k3_tail F^3), V
  real k2_tail = 0.0;
  real k3_tail = 0.0;
  real ks_tail = 0.0;     // and from the input slope s at sampling: ks_tail s^2, V / (V/ns)^2
  real tau_tail = 15.0;   // its time constant, ns
  real t_gap = 4.5;       // from the clk fall to the start of amplify, ns

  // figures the tester reads, from the DC equations (set at time 0)
  real vos_ota;           // reset-hold reads vcm + vos_ota
  real dc_gain;           // (out_B - out_A) / 0.3 V, levels 0.75 and 1.05 V
  real dc_offset;         // (out_A + out_B) / 2 - vcm, V

  // OTA input that holds out
  function automatic real vid(input real v);
    real sum;
    sum = 0.0;
    for (int k = 8; k >= 0; k--) sum = sum * (v - 0.9) + c[k];
    return sum;
  endfunction

  // unity-gain output of the OTA: out = vcm - vid(out)
  function automatic real out_reset(input real vc);
    real v;
    v = vc;
    repeat (20) v = vc - vid(v);
    return v;
  endfunction

  // settled amplify output for the sample vs
  function automatic real out_settled(input real vs, input real vc);
    real v, v1;
    v1 = out_reset(vc);
    v = vc + vos + g0 * (vs - vc);
    repeat (20) v = vc + vos + g0 * (vs - vc) - ib * (vid(v) - vid(v1));
    return v;
  endfunction

  // one parameter by name; 0 for an unknown name
  function automatic bit set_param(input string name, input real value);
    for (int k = 0; k <= 8; k++)
      if (name == $sformatf("c%0d", k)) begin
        c[k] = value;
        return 1'b1;
      end
    if (name == "g0") g0 = value;
    else if (name == "vos") vos = value;
    else if (name == "ib") ib = value;
    else if (name == "tau0") tau0 = value;
    else if (name == "tau1") tau1 = value;
    else if (name == "tau2") tau2 = value;
    else if (name == "d2") d2 = value;
    else if (name == "e2") e2 = value;
    else if (name == "gap0") gap0 = value;
    else if (name == "gap1") gap1 = value;
    else if (name == "gap_s") gap_s = value;
    else if (name == "sr_rise") sr_rise = value;
    else if (name == "sr_fall") sr_fall = value;
    else if (name == "tau_s") tau_s = value;
    else if (name == "k1_tail") k1_tail = value;
    else if (name == "k2_tail") k2_tail = value;
    else if (name == "k3_tail") k3_tail = value;
    else if (name == "ks_tail") ks_tail = value;
    else if (name == "tau_tail") tau_tail = value;
    else if (name == "t_gap") t_gap = value;
    else return 1'b0;
    return 1'b1;
  endfunction

  // parameter file
  task automatic read_params;
    string path, name;
    real value;
    integer fd, n;
    if (!$value$plusargs("inslew_params=%s", path)) return;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "inslew_model: cannot open %s", path);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f\n", name, value);
      if (n != 2) $fatal(1, "inslew_model: %s: unreadable line", path);
      if (!set_param(name, value)) $fatal(1, "inslew_model: %s: unknown parameter %s", path, name);
    end
    $fclose(fd);
  endtask

  // input slope, from the last two changes of vin; an input that has not moved for 5 ns is still
  real vin_last = 0.0, t_last = 0.0, dvin_dt = 0.0;  // V/ns
  always @(vin) begin
    if ($realtime > t_last) dvin_dt = (vin - vin_last) / ($realtime - t_last);
    vin_last = vin;
    t_last = $realtime;
  end

  function automatic real slope;
    return ($realtime - t_last < 5.0) ? dvin_dt : 0.0;
  endfunction

  // phases
  logic p1, tsel_l;
  assign p1 = clk | hold;
  always_latch if (!p1) tsel_l = tsel;

  real vs, out_p1, out_0, out_f, a_tail, t_p2, t_p1;
  logic amplifying = 1'b0;

  // sampling: the charge freezes at the fall of p1; a low pulse of p1 shorter than 0.5 ns (hold rising just after
  // the clk fall) starts no amplify phase, as the generator's gap filters it
  always @(negedge p1) begin
    real u, s_fall, f, v, t_fall;
    t_fall = $realtime;
    s_fall = 0.0;
    if (tsel_l) v = atest_in;
    else begin
      u = vin - vcm;
      s_fall = slope();
      v = vin - e2 * u * u - (tau0 + u * (tau1 + u * tau2)) * s_fall - d2 * s_fall * s_fall;
    end
    #0.5;
    if (!p1) begin
      vs = v;
      out_p1 = out_reset(vcm);
      out_0 = out_p1 + gap0 + gap1 * (vs - vcm) + gap_s * s_fall;
      out_f = out_settled(vs, vcm);
      f = (out_0 > out_f) ? out_0 - out_f : 0.0;
      a_tail = f * (k1_tail + f * (k2_tail + k3_tail * f)) + ks_tail * s_fall * s_fall;
      t_p2 = t_fall + t_gap;
      amplifying = 1'b1;
    end
  end

  // amplify: slew, then one time constant, with the slow tail of a fall; evaluated every 0.5 ns
  function automatic real out_amplify(input real t);
    real d, a, sr, t_slew, fast;
    if (t <= 0.0) return out_0;
    d = out_f - out_0;
    a = (d < 0.0) ? -d : d;
    sr = (d < 0.0) ? sr_fall : sr_rise;
    t_slew = (a > sr * tau_s) ? (a - sr * tau_s) / sr : 0.0;
    if (t < t_slew) fast = out_0 + ((d < 0.0) ? -sr : sr) * t;
    else fast = out_f - ((t_slew > 0.0) ? ((d < 0.0) ? -sr : sr) * tau_s : d) * $exp(-(t - t_slew) / tau_s);
    return fast + a_tail * $exp(-t / tau_tail);
  endfunction

  initial begin
    read_params();
    vos_ota = out_reset(0.9) - 0.9;
    dc_offset = (out_settled(0.75 - e2 * 0.0225, 0.9) + out_settled(1.05 - e2 * 0.0225, 0.9)) / 2.0 - 0.9;
    dc_gain = (out_settled(1.05 - e2 * 0.0225, 0.9) - out_settled(0.75 - e2 * 0.0225, 0.9)) / 0.3;
    out = 0.9 + vos_ota;
    atest_out = 0.0;
    t_p1 = 0.0;
    t_p2 = 0.0;
  end

  // valid at the clk rise; the output returns to out_p1 once the gap has passed
  always @(posedge p1)
    if (amplifying) begin
      out = out_amplify($realtime - t_p2);
      t_p1 = $realtime;
      amplifying = 1'b0;
    end

  always begin
    #0.5;
    if (amplifying) out = out_amplify($realtime - t_p2);
    else if ($realtime - t_p1 >= t_gap) out = out_reset(vcm);
    if (aten) atest_out = out;
  end

endmodule

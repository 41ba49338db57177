`timescale 1ps / 1fs
// pllm: the real-number block models of the globalsampleclock PLL, around the real gsc_ctrl.
//
// Each block is the equation that its bench measured, with the benched numbers loaded from
// params.txt (written by benches/model.py at one corner; "key index value" a line, index -1
// for a scalar). Units: seconds, volts, amperes, coulombs, hertz; phases in VCO cycles.
//
//   vco     f(band, vtune): the benched table over band and vtune (0.15, 0.30, 0.45 V),
//           quadratic in vtune between its points, linear beyond them with the end slope;
//           plus df/dvreg times the regulator's deviation and the supply's push; after a
//           wake, the frequency error of the wake bench's vreg trace (wake_cycles).
//   filter  R, C1, C2 exactly: with Q = C1*v1 + C2*v2 and d = v2 - v1 (v2 = vtune),
//             dQ/dt = I,    dd/dt = I/C2 - d/tau,    tau = R*C1*C2/(C1 + C2),
//           solved in closed form for a current I constant over a step; a pump packet q
//           moves Q and d by q and q/C2 at once.
//   detector  the benched characteristic over one VCO period: held difference vsp - vsn and
//           the charge the pump sinks from vtune in one pulse, against the sampled phase x of
//           the selected ring phase (x > 0: sample after its rising crossing, VCO early),
//           interpolated linearly and periodic in x. The charge q(x; code, vtune): a table a
//           pump-gain code and benched vtune (det_qt), linear in vtune between them and held
//           at the end ones; without it, the deck's charge times pgain_scale[code].
//   cmp     cmpq = (vsp - vsn > th(ofs)), th the benched threshold by trim code at the held
//           common mode, linear between the benched codes and beyond the end ones with the end
//           slope (blocks/cmp.sp); without a table, cmp_vos + (ofs - 16) * cmp_step
//   dtc     delay(code, gain) = d0 + fs(gain) * code/128 + inl(code) * fs(gain)/fs_inl
//           fs(gain) the benched full scale over the gain code (128 codes).
//   noise   per-period draws read by gsc_model from its noise file (benches/model.py
//           noise_draws, from model/budget.py's source_noise, the budget's own spectra); here
//           only the figures that scale or apply them: pump_q2 (charge noise a pulse by
//           code, C^2), vd_slope (held difference per cycle at the lock point, V, to refer the
//           sampler's kT/C to phase) and vr_n, the filter resistor's noise voltage this period,
//           which filter_step applies in series with R.
package pllm;

  // ---- parameters (loaded by load()) ----------------------------------------------------
  real fref, vdd0, t_ref;
  // VCO
  real fv[0:31][0:2];              // f(band, vtune point), Hz
  real fv_vt[0:2];                 // its vtune points, V
  real kvreg;                      // df/dvreg, Hz/V
  // filter and pump
  real r_f, c1, c2;                // ohm, F, F
  real t_pulse;                    // pump pulse start after the sampling edge, s
  real i_help;                     // helper pump current, A
  real i_leak;                     // held-node leakage in standby, A (positive droops vtune)
  real v_preset_frac, r_preset;    // preset level (fraction of vreg) and its resistance
  real vreg0;                      // the ring's supply, V
  real pgain_scale[0:7];           // pump charge scale by the pump-gain code
  // detector characteristic
  int  det_n;
  real det_x[0:1023];              // sampled phase, VCO cycles in [-0.5, 0.5)
  real det_vd[0:1023];             // held difference, V
  real det_q[0:1023];              // charge sunk from vtune per pulse, C
  int  det_nvt;                    // vtunes of the charge table (0: no table)
  real det_vt[0:3];                // its vtunes, rising, V
  real det_qt[0:3][0:7][0:255];    // charge by vtune, pump-gain code and sample, C
  real cmp_vos, cmp_step;          // comparator threshold at ofs 16 and per code, V
  int  cmp_n;                      // trim codes benched (0: none, cmp_vos and cmp_step)
  real cmp_code[0:31];             // their codes, rising
  real cmp_th[0:31];               // the threshold at each, V
  // DTC
  real dtc_d0;                     // delay at code 0, s
  real dtc_fs[0:255];              // full scale (128 codes) by gain, s
  real dtc_inl[0:127];             // INL at the benched gain, s
  real dtc_fs_inl;                 // the full scale at which dtc_inl was benched, s
  // wake and supply
  real vreg_step;                  // regulator step at wake, V
  real start_delay, start_scatter; // ring start after ring_en, mean and sigma, s
  int  wake_fe_n;                  // bins of the ring's frequency error after a wake (0: none)
  real wake_fe_dt;                 // their width, s, the first from ring_en's rise
  real wake_fe[0:255];             // the error in each bin, Hz: df/dvreg x (vreg - vreg at the
                                   // wake's end), from the wake bench's vreg trace
  real wake_fe_cyc[0:256];         // its integral to each bin's start, cycles (load())
  real push_ring;                  // ring frequency per volt of vdd at the sine's frequency, Hz/V
  real push_ref;                   // refbuf + DTC delay per volt of vdd, s/V
  real push_mux;                   // pmux + sampler-clock delay per volt of vdd, s/V
  // noise (benches/model.py noise_file draws the sequences; these scale or apply them)
  real pump_q2[0:7];               // pump charge noise a pulse by code, C^2 (noise.pump_q2_by_code)
  real vd_slope;                   // held difference per cycle at the lock point, V
  real vr_n = 0.0;                 // filter resistor's noise voltage this period, V (in series with R)
  int  seed;

  function automatic void load(string path);
    int fd, n, idx;
    string key;
    real v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pllm: cannot open %s", path);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %d %e\n", key, idx, v);
      if (n != 3) continue;
      case (key)
        "fref":          fref = v;
        "vdd":           vdd0 = v;
        "fv":            fv[idx / 3][idx % 3] = v;
        "fv_vt":         fv_vt[idx] = v;
        "kvreg":         kvreg = v;
        "r_f":           r_f = v;
        "c1":            c1 = v;
        "c2":            c2 = v;
        "t_pulse":       t_pulse = v;
        "i_help":        i_help = v;
        "i_leak":        i_leak = v;
        "v_preset_frac": v_preset_frac = v;
        "r_preset":      r_preset = v;
        "vreg0":         vreg0 = v;
        "pgain_scale":   pgain_scale[idx] = v;
        "det_n":         det_n = int'(v);
        "det_x":         det_x[idx] = v;
        "det_vd":        det_vd[idx] = v;
        "det_q":         det_q[idx] = v;
        "det_nvt":       det_nvt = int'(v);
        "det_vt":        det_vt[idx] = v;
        "det_qt":        det_qt[idx / 2048][(idx / 256) % 8][idx % 256] = v;
        "cmp_vos":       cmp_vos = v;
        "cmp_step":      cmp_step = v;
        "cmp_n":         cmp_n = int'(v);
        "cmp_code":      cmp_code[idx] = v;
        "cmp_th":        cmp_th[idx] = v;
        "dtc_d0":        dtc_d0 = v;
        "dtc_fs":        dtc_fs[idx] = v;
        "dtc_inl":       dtc_inl[idx] = v;
        "dtc_fs_inl":    dtc_fs_inl = v;
        "vreg_step":     vreg_step = v;
        "start_delay":   start_delay = v;
        "start_scatter": start_scatter = v;
        "wake_fe_n":     wake_fe_n = int'(v);
        "wake_fe_dt":    wake_fe_dt = v;
        "wake_fe":       wake_fe[idx] = v;
        "push_ring":     push_ring = v;
        "push_ref":      push_ref = v;
        "push_mux":      push_mux = v;
        "pump_q2":       pump_q2[idx] = v;
        "vd_slope":      vd_slope = v;
        "seed":          seed = int'(v);
        default:         $display("# pllm: unused parameter %s", key);
      endcase
    end
    $fclose(fd);
    t_ref = 1.0 / fref;
    if (det_n < 8) $fatal(1, "pllm: the detector characteristic has %0d points", det_n);
    if (det_nvt > 0 && (det_n > 256 || det_nvt > 4 || det_nvt < 2))
      $fatal(1, "pllm: the charge table has %0d points at %0d vtunes", det_n, det_nvt);
    if (wake_fe_n < 0 || wake_fe_n > 256 || (wake_fe_n > 0 && wake_fe_dt <= 0.0))
      $fatal(1, "pllm: the wake's frequency error has %0d bins of %g s", wake_fe_n, wake_fe_dt);
    wake_fe_cyc[0] = 0.0;
    for (int i = 0; i < wake_fe_n; i++) wake_fe_cyc[i + 1] = wake_fe_cyc[i] + wake_fe[i] * wake_fe_dt;
  endfunction

  // ---- wake: the ring's phase from its frequency error, ring_en's rise to time a after it ---
  // The integral of the binned error (constant over each bin), cycles; past the last bin it
  // stays at the whole table's.
  function automatic real wake_cycles(real a);
    int i;
    if (wake_fe_n == 0 || a <= 0.0) return 0.0;
    i = int'($floor(a / wake_fe_dt));
    if (i >= wake_fe_n) return wake_fe_cyc[wake_fe_n];
    return wake_fe_cyc[i] + wake_fe[i] * (a - real'(i) * wake_fe_dt);
  endfunction

  // ---- vco: f(band, vtune) and its slope ---------------------------------------------------
  // Quadratic through the three benched points (Lagrange), linear beyond them.
  function automatic real f_band(int band, real vt);
    real x0, x1, x2, y0, y1, y2, v, s;
    x0 = fv_vt[0]; x1 = fv_vt[1]; x2 = fv_vt[2];
    y0 = fv[band][0]; y1 = fv[band][1]; y2 = fv[band][2];
    v = vt < x0 ? x0 : (vt > x2 ? x2 : vt);
    f_band = y0 * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
           + y1 * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
           + y2 * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1));
    if (vt != v) begin
      s = kvco(band, v);
      f_band = f_band + s * (vt - v);
    end
  endfunction

  function automatic real kvco(int band, real vt);
    real x0, x1, x2, y0, y1, y2, v;
    x0 = fv_vt[0]; x1 = fv_vt[1]; x2 = fv_vt[2];
    y0 = fv[band][0]; y1 = fv[band][1]; y2 = fv[band][2];
    v = vt < x0 ? x0 : (vt > x2 ? x2 : vt);
    kvco = y0 * ((v - x1) + (v - x2)) / ((x0 - x1) * (x0 - x2))
         + y1 * ((v - x0) + (v - x2)) / ((x1 - x0) * (x1 - x2))
         + y2 * ((v - x0) + (v - x1)) / ((x2 - x0) * (x2 - x1));
  endfunction

  // ---- filter: exact update over dt with a constant current i into vtune ------------------
  // State (q_tot, d) = (C1*v1 + C2*v2, v2 - v1). Returns the integral of vtune over the step.
  // The resistor's noise voltage vr_n in series with R moves the level d relaxes to:
  //   dd/dt = I/C2 - (d - vr_n)/tau
  function automatic real filter_step(inout real q_tot, inout real d, input real i, input real dt);
    real ct, tau, d_inf, e, area;
    ct = c1 + c2;
    tau = r_f * c1 * c2 / ct;
    d_inf = i * tau / c2 + vr_n;
    e = $exp(-dt / tau);
    area = (q_tot * dt + i * dt * dt / 2.0) / ct
         + (c1 / ct) * (d_inf * dt + (d - d_inf) * tau * (1.0 - e));
    q_tot = q_tot + i * dt;
    d = d_inf + (d - d_inf) * e;
    return area;
  endfunction

  function automatic real vtune_of(real q_tot, real d);
    return q_tot / (c1 + c2) + d * c1 / (c1 + c2);
  endfunction

  // ---- detector characteristic --------------------------------------------------------------
  function automatic real wrap(real x);          // to [-0.5, 0.5) cycles
    return x - $floor(x + 0.5);
  endfunction

  // the interval [j, j + 1] (periodic) that holds x and the weight of point j + 1
  function automatic void det_at(real x_in, output int j, output real w);
    real x, xa, xb;
    x = wrap(x_in);
    j = 0;
    for (int i = 0; i < det_n; i++) if (det_x[i] <= x) j = i;
    if (x < det_x[0]) j = det_n - 1;             // between the last point and the first
    xa = det_x[j];
    xb = (j == det_n - 1) ? det_x[0] + 1.0 : det_x[j + 1];
    if (x < xa) x = x + 1.0;
    w = (x - xa) / (xb - xa);
  endfunction

  // linear interpolation, periodic in x; which = 0 held difference, 1 charge (the deck's code)
  function automatic real det(real x_in, int which);
    int j, k;
    real w, ya, yb;
    det_at(x_in, j, w);
    k = (j + 1) % det_n;
    ya = which == 0 ? det_vd[j] : det_q[j];
    yb = which == 0 ? det_vd[k] : det_q[k];
    return ya + (yb - ya) * w;
  endfunction

  // the charge sunk from vtune in one pulse at pump-gain code `code` and vtune vt
  function automatic real det_charge(real x_in, int code, real vt);
    int j, k, m;
    real w, u, qa, qb;
    if (det_nvt == 0) return det(x_in, 1) * pgain_scale[code];
    det_at(x_in, j, w);
    k = (j + 1) % det_n;
    m = 0;
    for (int i = 0; i < det_nvt - 1; i++) if (det_vt[i] <= vt) m = i;
    if (m > det_nvt - 2) m = det_nvt - 2;
    u = (vt - det_vt[m]) / (det_vt[m + 1] - det_vt[m]);
    if (u < 0.0) u = 0.0;
    if (u > 1.0) u = 1.0;
    qa = det_qt[m][code][j] + (det_qt[m][code][k] - det_qt[m][code][j]) * w;
    qb = det_qt[m + 1][code][j] + (det_qt[m + 1][code][k] - det_qt[m + 1][code][j]) * w;
    return qa + (qb - qa) * u;
  endfunction

  function automatic real cmp_thr(int ofs);
    int j;
    if (cmp_n < 2) return cmp_vos + real'(ofs - 16) * cmp_step;
    j = 0;
    for (int i = 0; i < cmp_n - 1; i++) if (cmp_code[i] <= real'(ofs)) j = i;
    if (j > cmp_n - 2) j = cmp_n - 2;
    return cmp_th[j] + (cmp_th[j + 1] - cmp_th[j]) * (real'(ofs) - cmp_code[j])
                       / (cmp_code[j + 1] - cmp_code[j]);
  endfunction

  function automatic bit cmp_decide(real vd, int ofs);
    return vd > cmp_thr(ofs);
  endfunction

  // ---- DTC -------------------------------------------------------------------------------
  function automatic real dtc_delay(int code, int gain);
    return dtc_d0 + dtc_fs[gain] * real'(code) / 128.0 + dtc_inl[code] * dtc_fs[gain] / dtc_fs_inl;
  endfunction

  // ---- a seeded normal draw (for the ring's start scatter) ---------------------------------
  int unsigned lcg = 1;
  function automatic real uniform();
    lcg = lcg * 32'd1664525 + 32'd1013904223;
    return (real'(lcg >> 8) + 0.5) / 16777216.0;
  endfunction
  function automatic real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
  endfunction

endpackage

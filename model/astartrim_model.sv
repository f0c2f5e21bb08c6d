// Real-number model of the astartrim channel, with the trim search's RTL.
`timescale 1ns / 1ps

module astartrim_analog_model (
    input  logic       cal,
    input  logic       fol,
    input  logic       rst,
    input  logic       lclk,
    input  logic [5:0] t,
    input  logic       rng,
    input  real        iin,
    output real        out,
    output logic       q
);
  localparam real PI = 3.14159265358979;

  // PARAMETERS
  // Defaults rounded from the model bench at tt. Range 1 keeps the OTA's poles and offset.
  real vref_v        = 0.35;    // reference and non-inverting input
  real a0_db         = 65.2;    // OTA gain loaded by the feedback network
  real ft_hz         = 2.72e6;  // OTA unity-gain frequency, gm1 / (2 pi Cc)
  real fc_hz         = 2.26e6;  // loop crossover, closed channel at 0 uA
  real pm_deg        = 93.0;    // loop phase margin there
  real rf_kohm       = 80.0;    // feedback resistor, chord over 0 to 5 uA
  real cf_pf         = 8.0;     // feedback capacitor
  real a0_r1_db      = 73.0;    // OTA gain loaded by range 1's path
  real rf1_kohm      = 400.0;   // range 1 resistor, switch included
  real cf1_pf        = 1.6;     // range 1 capacitor
  real in_r1_pa      = 0.3;     // input current noise density in range 1
  real rs_mohm       = 10.0;    // sense source resistance
  real cs_pf         = 2.0;     // sense source capacitance
  real vos_mv        = 0.0;     // input offset at the mid code, cal = 0
  real lsb_mv        = 0.52;    // DAC step referred to the input
  real cal_shift_lsb = 0.49;    // offset added by the cal unit
  real vout_min_v    = 0.058;   // output limits
  real vout_max_v    = 1.126;
  real in_pa         = 0.73;    // input current noise density, pA/rtHz, range 0
  real latch_vos_mv  = 0.0;     // latch offset, out against vref
  real noise_seed    = 1;
  real dt_ns         = 1.0;     // fixed time step

  // DERIVED
  real dt, a0, a0_r1, wp, wp2, rf, cf, rf1, cf1, rs, cs, sigma_n, sigma_n1;
  real x, y, re, im, beta_deg, lag_deg;
  real k1, k1_r1, k2;  // pole steps, exact for an input held over dt
  integer seed;

  // STATE
  real y1;    // dominant-pole (Miller integrator) output, from vref
  real y2;    // after the second pole: out - vref
  real vs;    // summing node
  real vn;    // OTA inverting input (amp_n)
  real vos;   // offset at this code and cal state
  real inoise;
  real out_old;
  logic range1;  // rng, an unknown level taken as range 0
  real gain, kp, rfb, cfb;

  function automatic bit set_param(input string name, input real v);
    set_param = 1'b1;
    if (name == "vref_v") vref_v = v;
    else if (name == "a0_db") a0_db = v;
    else if (name == "ft_hz") ft_hz = v;
    else if (name == "fc_hz") fc_hz = v;
    else if (name == "pm_deg") pm_deg = v;
    else if (name == "rf_kohm") rf_kohm = v;
    else if (name == "cf_pf") cf_pf = v;
    else if (name == "a0_r1_db") a0_r1_db = v;
    else if (name == "rf1_kohm") rf1_kohm = v;
    else if (name == "cf1_pf") cf1_pf = v;
    else if (name == "in_r1_pa") in_r1_pa = v;
    else if (name == "rs_mohm") rs_mohm = v;
    else if (name == "cs_pf") cs_pf = v;
    else if (name == "vos_mv") vos_mv = v;
    else if (name == "lsb_mv") lsb_mv = v;
    else if (name == "cal_shift_lsb") cal_shift_lsb = v;
    else if (name == "vout_min_v") vout_min_v = v;
    else if (name == "vout_max_v") vout_max_v = v;
    else if (name == "in_pa") in_pa = v;
    else if (name == "latch_vos_mv") latch_vos_mv = v;
    else if (name == "noise_seed") noise_seed = v;
    else if (name == "dt_ns") dt_ns = v;
    else set_param = 1'b0;
  endfunction

  // parameter file, then plusargs
  task automatic read_params;
    string names[$] = '{"vref_v", "a0_db", "ft_hz", "fc_hz", "pm_deg", "rf_kohm", "cf_pf",
                        "rs_mohm", "cs_pf", "vos_mv", "lsb_mv", "cal_shift_lsb", "vout_min_v",
                        "vout_max_v", "in_pa", "latch_vos_mv", "noise_seed", "dt_ns",
                        "a0_r1_db", "rf1_kohm", "cf1_pf", "in_r1_pa"};
    string file, line, name;
    real v;
    integer fd, n;
    if ($value$plusargs("model_params=%s", file)) begin
      fd = $fopen(file, "r");
      if (fd == 0) $fatal(1, "astartrim_model: cannot open %s", file);
      while (!$feof(fd)) begin
        if ($fgets(line, fd) == 0) break;
        n = $sscanf(line, "%s %f", name, v);
        if (n <= 0 || name.substr(0, 0) == "#") continue;
        if (n != 2) $fatal(1, "astartrim_model: unparsed line in %s: %s", file, line);
        if (!set_param(name, v)) $fatal(1, "astartrim_model: unknown parameter %s in %s", name, file);
      end
      $fclose(fd);
    end
    foreach (names[i])
      if ($value$plusargs({names[i], "=%f"}, v)) void'(set_param(names[i], v));
  endtask

  // standard normal sample (Box-Muller)
  function automatic real gauss;
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = $unsigned($random(seed)) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // LATCH
  // out against vref at the strobe's rise, held between strobes
  initial q = 1'b0;
  always @(posedge lclk) q <= (out - vref_v) > 1e-3 * latch_vos_mv;

  initial begin
    read_params();
    dt  = 1e-9 * dt_ns;
    a0  = 10.0 ** (a0_db / 20.0);
    rf  = 1e3 * rf_kohm;
    cf  = 1e-12 * cf_pf;
    a0_r1 = 10.0 ** (a0_r1_db / 20.0);
    rf1 = 1e3 * rf1_kohm;
    cf1 = 1e-12 * cf1_pf;
    rs  = 1e6 * rs_mohm;
    cs  = 1e-12 * cs_pf;

    // dominant pole of the OTA loaded by Rf, the same ft in both ranges
    wp  = 2.0 * PI * ft_hz / a0;

    // feedback factor at the crossover, beta = 1 / (1 + Zf / Zs)
    x = 2.0 * PI * fc_hz * rs * cs;
    y = 2.0 * PI * fc_hz * rf * cf;
    re = 1.0 + (rf / rs) * (1.0 + x * y) / (1.0 + y * y);
    im = (rf / rs) * (x - y) / (1.0 + y * y);
    beta_deg = -180.0 / PI * $atan2(im, re);

    // second pole: the lag beyond 90 degrees that leaves pm_deg at the crossover
    // A measured margin above 90 degrees (the zero of Rz) gives no second pole.
    lag_deg = 90.0 - pm_deg + beta_deg;
    wp2 = (lag_deg > 0.5) ? 2.0 * PI * fc_hz / $tan(lag_deg * PI / 180.0) : 1e12;
    k1 = 1.0 - $exp(-dt * wp);
    k1_r1 = 1.0 - $exp(-dt * 2.0 * PI * ft_hz / a0_r1);
    k2 = 1.0 - $exp(-dt * wp2);
    seed = $rtoi(noise_seed);
    // white noise of in_pa over the step's bandwidth 1/(2 dt)
    sigma_n = 1e-12 * in_pa * $sqrt(1.0 / (2.0 * dt));
    sigma_n1 = 1e-12 * in_r1_pa * $sqrt(1.0 / (2.0 * dt));

    // closed loop at rest, mid code
    y1 = 1e-3 * vos_mv;
    y2 = y1;
    vs = vref_v;
    out = vref_v + y2;

    forever begin
      #(dt_ns);
      out_old = out;

      // range: its feedback path, and the OTA's gain and pole under that load
      range1 = (rng === 1'b1);
      gain = range1 ? a0_r1 : a0;
      kp   = range1 ? k1_r1 : k1;
      rfb  = range1 ? rf1 : rf;
      cfb  = range1 ? cf1 : cf;

      // offset at this code: a set bit lowers it, the cal unit raises it
      vos = 1e-3 * (vos_mv - (real'(t) - 32.0) * lsb_mv + (cal ? cal_shift_lsb * lsb_mv : 0.0));
      inoise = (range1 && !cal ? sigma_n1 : sigma_n) * gauss();

      // switches: S1 closed loop, S5 iin to vref, S4 follower, S2 amp_n to vref
      if (!cal) vn = vs;
      else if (fol) vn = out;
      else vn = vref_v;
      if (cal) vs = vref_v;

      // OTA: A0 with its dominant pole, then the second pole
      // In calibration the input noise acts as the OTA's own, range 0's in * Rf at its input.
      y1 = y1 + kp * (gain * (vref_v + vos + (cal ? inoise * rf : 0.0) - vn) - y1);
      if (y1 < vout_min_v - vref_v) y1 = vout_min_v - vref_v;
      if (y1 > vout_max_v - vref_v) y1 = vout_max_v - vref_v;
      y2 = y2 + k2 * (y1 - y2);

      // S3 holds out at vref and resets the integrator
      if (rst) begin
        y1 = 0.0;
        y2 = 0.0;
      end
      out = vref_v + y2;

      // summing node: Cs and Rs to vref, the range's Rf and Cf to out, the sense current sunk
      if (!cal)
        vs = vs + (cfb * (out - out_old)
                   + dt * ((out - vs) / rfb + (vref_v - vs) / rs - iin - inoise)) / (cs + cfb);
    end
  end
endmodule

module astartrim_model (
    input  logic       clk,
    input  logic       en,
    input  logic       clear = 1'b0,  // the analog top's power-on clear, low if left open
    input  logic       rng,
    input  real        iin,
    output real        out,
    output logic       ready,
    output logic [5:0] code
);
  logic cal, fol, rst, lclk, q;

  // TRIM SEARCH
  astartrim_sar search (
      .clk(clk), .en(en), .cmp(q), .clear(clear), .cal(cal), .fol(fol), .rst(rst), .lclk(lclk), .t(code),
      .ready(ready)
  );

  // ANALOG CHANNEL
  astartrim_analog_model analog (
      .cal(cal), .fol(fol), .rst(rst), .lclk(lclk), .t(code), .rng(rng), .iin(iin), .out(out),
      .q(q)
  );
endmodule

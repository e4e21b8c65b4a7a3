`timescale 1ns/1ps

// Real-number model of the RUBATO channel's analog side, after Genov and
// Cauwenberghs, "Dynamic MOS Sigmoid Array Folding Analog-to-Digital
// Conversion", sections II and III. Each sigma unit integrates its source node
// through its gate's whole path (tap from the end of reset, then the held input)
// with the EKV drain current, which holds from strong inversion at the start of
// an interval down to the subthreshold asymptote of equation (8). The folding
// lines sum the units as in equations (13) and (14), and each comparator
// decides on its line difference at the start of ph_intg, less its residual
// offset and line-load imbalance and plus a noise current that is an estimate
// from .noise. The latches hand the decisions out at ph_lat.

module rubato_model #(
    // added to the seed, so that the instances of a chip draw their own noise
    parameter int SEED_OFFSET = 0
) (
    input  logic ph_track,
    input  logic ph_rst,
    input  logic ph_hold,
    input  logic ph_sel,
    input  logic ph_trk,
    input  logic ph_intg,
    input  logic ph_lat,
    input  real  vin,
    output logic g3,
    output logic g2,
    output logic g1,
    output logic ha,
    output logic hb
);

    // parameter names, SI units
    localparam int PARAMS = 31;
    string NAMES [PARAMS];
    initial NAMES = '{
        "ut", "vrefl", "vrefh",
        "unit_ispec", "unit_n", "unit_vt0", "unit_dibl", "unit_c",
        "line_held", "line_level",
        "half_ispec", "half_c",
        "gate_delay", "gate_tau",
        "track_gain", "track_offset", "track_droop",
        "residual_g3", "residual_g2", "residual_g1", "residual_ha", "residual_hb",
        "pair_load_g3", "pair_load_g2", "pair_load_g1", "pair_load_ha", "pair_load_hb",
        "load_residual", "noise_rms", "decision_delay", "step_fraction"
    };

    localparam int UNITS = 20;
    localparam int PAIRS = 5;

    // Units as ip/sigma_array.sp wires them: tap, line (0 to 9 for g3p, g3m,
    // g2p, g2m, g1p, g1m, hap, ham, hbp, hbm) and half. Half units step from
    // tap 0 to tap 16 (vrefh) and never see the input.
    int TAP [UNITS];
    int LINE [UNITS];
    bit HALF [UNITS];
    initial begin
        TAP  = '{8, 4, 12, 2, 10, 6, 14, 1, 9, 5, 13, 3, 11, 7, 15, 0, 0, 0, 0, 0};
        LINE = '{0, 2, 3, 4, 4, 5, 5, 6, 6, 7, 7, 8, 8, 9, 9, 1, 3, 5, 7, 9};
        HALF = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1};
    end

    real value [PARAMS];

    real ut, vrefl, vrefh;
    real unit_ispec, unit_n, unit_vt0, unit_dibl, unit_c;
    real line_held, line_level;
    real half_ispec, half_c;
    real gate_delay, gate_tau;
    real track_gain, track_offset, track_droop;
    real residual [PAIRS];
    real pair_load [PAIRS];
    real load_residual, noise_rms, decision_delay, step_fraction;

    integer seed;

    // parameter file
    function automatic int param_index(input string name);
        for (int k = 0; k < PARAMS; k++)
            if (NAMES[k] == name)
                return k;
        return -1;
    endfunction

    task automatic read_params(input string path);
        int file;
        int count;
        int index;
        int line_number;
        bit seen [PARAMS];
        string line;
        string name;
        string extra;
        real number;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "rubato_model: cannot open parameter file %s", path);
        line_number = 0;
        for (int k = 0; k < PARAMS; k++)
            seen[k] = 0;
        while ($fgets(line, file)) begin
            line_number++;
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#") begin
                    line = line.substr(0, k - 1);
                    break;
                end
            name = "";
            extra = "";
            count = $sscanf(line, "%s %f %s", name, number, extra);
            if (count <= 0 || name == "")
                continue;
            if (count != 2)
                $fatal(1, "rubato_model: %s line %0d: expected 'name value'", path, line_number);
            index = param_index(name);
            if (index < 0)
                $fatal(1, "rubato_model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "rubato_model: %s line %0d: %s given twice", path, line_number, name);
            seen[index] = 1;
            value[index] = number;
        end
        $fclose(file);
        for (int k = 0; k < PARAMS; k++)
            if (!seen[k])
                $fatal(1, "rubato_model: %s has no %s", path, NAMES[k]);
    endtask

    function automatic real param(input string name);
        return value[param_index(name)];
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "rubato_model: no +params=FILE");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        seed = seed + SEED_OFFSET;
        read_params(path);

        ut = param("ut");
        vrefl = param("vrefl");
        vrefh = param("vrefh");
        unit_ispec = param("unit_ispec");
        unit_n = param("unit_n");
        unit_vt0 = param("unit_vt0");
        unit_dibl = param("unit_dibl");
        unit_c = param("unit_c");
        line_held = param("line_held");
        line_level = param("line_level");
        half_ispec = param("half_ispec");
        half_c = param("half_c");
        gate_delay = param("gate_delay");
        gate_tau = param("gate_tau");
        track_gain = param("track_gain");
        track_offset = param("track_offset");
        track_droop = param("track_droop");
        residual[0] = param("residual_g3");
        residual[1] = param("residual_g2");
        residual[2] = param("residual_g1");
        residual[3] = param("residual_ha");
        residual[4] = param("residual_hb");
        pair_load[0] = param("pair_load_g3");
        pair_load[1] = param("pair_load_g2");
        pair_load[2] = param("pair_load_g1");
        pair_load[3] = param("pair_load_ha");
        pair_load[4] = param("pair_load_hb");
        load_residual = param("load_residual");
        noise_rms = param("noise_rms");
        decision_delay = param("decision_delay");
        step_fraction = param("step_fraction");

        if (ut <= 0 || unit_n <= 0 || unit_ispec <= 0 || unit_c <= 0 || half_ispec <= 0
            || half_c <= 0 || gate_tau <= 0 || step_fraction <= 0 || step_fraction > 0.5
            || noise_rms < 0 || unit_dibl < 0 || decision_delay < 0 || vrefh <= vrefl)
            $fatal(1, "rubato_model: %s holds a value out of range", path);
    end

    // EKV drain current in saturation, I = Ispec ln^2(1 + exp((Vp - Vs)/(2 UT))),
    // with the pinch-off voltage Vp = (Vg - Vt0 + dibl (Vd - Vs))/n, every
    // voltage referred to the bulk. The drain term is the barrier lowering of
    // the short M1, which makes the current fall faster as the source rises.
    function automatic real softplus(input real y);
        if (y > 30.0)
            return y + $exp(-y);
        if (y < -30.0)
            return $exp(y);
        return $ln(1.0 + $exp(y));
    endfunction

    function automatic real inversion(input real vg, input real vs, input real vd);
        return ((vg - unit_vt0 + unit_dibl * (vd - vs)) / unit_n - vs) / (2.0 * ut);
    endfunction

    function automatic real drain_current(input real ispec, input real vg, input real vs,
                                          input real vd);
        real q;
        q = softplus(inversion(vg, vs, vd));
        return ispec * q * q;
    endfunction

    // Voltage by which Vs must rise to change the current by a factor e: about
    // UT in weak inversion and half the overdrive in strong inversion.
    function automatic real current_scale(input real vg, input real vs, input real vd);
        real y;
        y = inversion(vg, vs, vd);
        if (y < -30.0)
            return ut / (1.0 + unit_dibl / unit_n);
        return ut * softplus(y) * (1.0 + $exp(-y)) / (1.0 + unit_dibl / unit_n);
    endfunction

    // Gate of a unit: on its tap from the end of reset, then after the drivers'
    // delay it moves to its input level with the time constant of its switch.
    // The held level droops from the start of the input interval on.
    function automatic real gate_voltage(input real tap, input real level, input real droop,
                                         input real t, input real t_edge);
        if (t <= t_edge)
            return tap;
        return level - droop * (t - t_edge) + (tap - level) * $exp(-(t - t_edge) / gate_tau);
    endfunction

    // Drain of a unit: its line sits at line_held until the hold releases it
    // and then at the cascode level.
    function automatic real drain_voltage(input real t, input real t_release);
        return t < t_release ? line_held : line_level;
    endfunction

    // Source node of a unit, C dVs/dt = I (equation 3 with the EKV current),
    // integrated by the midpoint rule from Vs at t_start to t_end. Steps let Vs
    // move a fraction of current_scale, so they grow with t as the current
    // falls (equation 8), stay short while the gate moves and end on the
    // release of the lines.
    function automatic real integrate(input real ispec, input real c, input real tap,
                                      input real level, input real droop, input real vs_start,
                                      input real t_start, input real t_edge,
                                      input real t_release, input real t_end);
        real t;
        real vs;
        real vg;
        real vd;
        real current;
        real dt;
        real middle;

        t = t_start;
        vs = vs_start;
        while (t < t_end) begin
            vg = gate_voltage(tap, level, droop, t, t_edge);
            vd = drain_voltage(t, t_release);
            current = drain_current(ispec, vg, vs, vd);
            dt = step_fraction * c * current_scale(vg, vs, vd) / current;
            if (t >= t_edge && t < t_edge + 5.0 * gate_tau && dt > 0.5 * gate_tau)
                dt = 0.5 * gate_tau;
            if (t < t_release && t + dt > t_release)
                dt = t_release - t;
            if (t + dt > t_end)
                dt = t_end - t;
            if (dt < 1e-16)
                dt = 1e-16;
            middle = t + 0.5 * dt;
            current = drain_current(ispec, gate_voltage(tap, level, droop, middle, t_edge),
                                    vs + 0.5 * dt * current / c, drain_voltage(middle, t_release));
            vs = vs + dt * current / c;
            t = t + dt;
        end
        return vs;
    endfunction

    // standard normal draw from the seed
    function automatic real gaussian();
        real u1;
        real u2;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // track-and-hold
    real held;
    real t_sample;
    real t_reset;
    real t_select;
    real t_hold_end;

    initial begin
        held = 0.0;
        t_sample = 0.0;
        t_reset = 0.0;
        t_select = 0.0;
        t_hold_end = 0.0;
    end

    always @(negedge ph_track) begin
        held = track_gain * vin + track_offset;
        t_sample = $realtime * 1e-9;
    end

    always @(negedge ph_rst)
        t_reset = $realtime * 1e-9;

    always @(posedge ph_sel)
        t_select = $realtime * 1e-9;

    always @(negedge ph_hold)
        t_hold_end = $realtime * 1e-9;

    // folding lines and comparators
    real line_current [10];
    logic decision [PAIRS];

    // The tap interval is the same in every conversion, so each unit's source
    // voltage at its end is kept while the phase timing repeats.
    real tap_vs [UNITS];
    real tap_key;
    real half_current;
    real half_key;
    real release_key;

    initial begin
        tap_key = -1.0;
        half_key = -1.0;
        release_key = -1.0;
        for (int k = 0; k < PAIRS; k++)
            decision[k] = 1'b0;
        {g3, g2, g1, ha, hb} = 5'b0;
    end

    function automatic real tap_voltage(input int tap);
        return vrefl + (vrefh - vrefl) * tap / 16.0;
    endfunction

    always @(posedge ph_intg) begin
        real t_decision;
        real t_edge;
        real t_release;
        real level;
        real ispec;
        real c;
        real vs;
        real current;
        real difference;

        t_decision = $realtime * 1e-9 + decision_delay;
        t_edge = t_select + gate_delay;
        t_release = t_hold_end + gate_delay;
        if (t_release < t_edge)
            t_release = t_decision;
        if (t_edge - t_reset != tap_key) begin
            for (int u = 0; u < UNITS; u++) begin
                ispec = HALF[u] ? half_ispec : unit_ispec;
                c = HALF[u] ? half_c : unit_c;
                tap_vs[u] = integrate(ispec, c, tap_voltage(TAP[u]), 0.0, 0.0, 0.0,
                                      t_reset, t_edge, t_release, t_edge);
            end
            tap_key = t_edge - t_reset;
            half_key = -1.0;
        end

        // half units all step from tap 0 to vrefh
        if (t_decision - t_edge != half_key || t_release - t_edge != release_key) begin
            vs = integrate(half_ispec, half_c, vrefl, vrefh, 0.0, tap_vs[UNITS - 1],
                           t_edge, t_edge, t_release, t_decision);
            half_current = drain_current(half_ispec, gate_voltage(vrefl, vrefh, 0.0, t_decision,
                                         t_edge), vs, drain_voltage(t_decision, t_release));
            half_key = t_decision - t_edge;
            release_key = t_release - t_edge;
        end

        for (int k = 0; k < 10; k++)
            line_current[k] = 0.0;
        level = held - track_droop * (t_edge - t_sample);
        for (int u = 0; u < UNITS; u++) begin
            if (HALF[u])
                current = half_current;
            else begin
                vs = integrate(unit_ispec, unit_c, tap_voltage(TAP[u]), level, track_droop,
                               tap_vs[u], t_edge, t_edge, t_release, t_decision);
                current = drain_current(unit_ispec, gate_voltage(tap_voltage(TAP[u]), level,
                                        track_droop, t_decision, t_edge), vs,
                                        drain_voltage(t_decision, t_release));
            end
            line_current[LINE[u]] += current;
        end

        // equations (13) and (14): plus line against minus line
        for (int p = 0; p < PAIRS; p++) begin
            difference = line_current[2 * p] - line_current[2 * p + 1]
                         - residual[p] - load_residual * pair_load[p];
            if (noise_rms > 0)
                difference += noise_rms * gaussian();
            decision[p] = difference > 0;
        end
    end

    // latches
    always @(posedge ph_lat)
        {g3, g2, g1, ha, hb} <= {decision[0], decision[1], decision[2], decision[3], decision[4]};

endmodule

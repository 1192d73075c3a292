//------------------------------------------------------------------------------
// notch_model.sv  Real-number model of the eight-path notch
//------------------------------------------------------------------------------

// Run with +params=FILE +out=FILE. The parameter file holds one setting a
// line (name and values) and a tone line for each tone to simulate. A wave
// line gives a switch's conductance over one period, which then replaces its
// window. The output file gets one line of phasors for each tone, then "end".

module notch_model;

    localparam int PATHS     = 8;
    localparam int MAX_TONES = 256;
    localparam int MAX_WAVE  = 4096;
    localparam real PI       = 3.14159265358979323846;

    //--------------------------------------------------------------------------
    // Parameters
    //--------------------------------------------------------------------------

    real    fs;                       // switching frequency, Hz
    real    source_ohm;               // antenna port
    real    load_ohm;                 // LNA input
    real    cin;                      // parasitic on rf_in, F
    real    cout;                     // parasitic on rf_out, F
    integer steps_per_period;

    real    rsw   [PATHS];            // on resistance, ohm
    real    cap   [PATHS];            // path capacitor, F
    real    ctop  [PATHS];            // parasitic on the top plate, F
    real    start [PATHS];            // window start within the period, s
    real    width [PATHS];            // window width, s

    // Conductance over one period, in place of the window when given
    integer wave_samples [PATHS];
    real    wave [PATHS][MAX_WAVE];

    integer tones;
    real    tone_freq   [MAX_TONES];
    real    tone_settle [MAX_TONES];
    real    tone_window [MAX_TONES];
    real    tone_peak   [MAX_TONES];

    //--------------------------------------------------------------------------
    // Node voltages
    //--------------------------------------------------------------------------

    real    vsource;                  // open-circuit source
    real    vin;                      // rf_in
    real    vout;                     // rf_out
    real    top [PATHS];              // top plates

    //--------------------------------------------------------------------------
    // Parameter file
    //--------------------------------------------------------------------------

    function automatic void fail(input string message);
        $display("notch_model: %s", message);
        $fatal(1, "notch_model: %s", message);
    endfunction

    task automatic read_params(input string path);
        integer         fd;
        integer         count;
        integer         k;
        reg [8*16-1:0]  word;
        real            value;
        real            v1, v2, v3, v4, v5;

        fd = $fopen(path, "r");
        if (fd == 0)
            fail({"cannot open the parameter file ", path});

        fs               = -1.0;
        source_ohm       = -1.0;
        load_ohm         = -1.0;
        cin              = -1.0;
        cout             = -1.0;
        steps_per_period = -1;
        tones            = 0;
        for (k = 0; k < PATHS; k++) begin
            rsw[k] = -1.0;
            wave_samples[k] = 0;
        end

        while (!$feof(fd)) begin
            word = "";
            count = $fscanf(fd, "%s", word);
            if (count != 1 || word == "")
                continue;
            if (word == "path") begin
                count = $fscanf(fd, "%d %g %g %g %g %g", k, v1, v2, v3, v4, v5);
                if (count != 6 || k < 0 || k >= PATHS)
                    fail("a path line does not hold an index and five numbers");
                rsw[k]   = v1;
                cap[k]   = v2;
                ctop[k]  = v3;
                start[k] = v4;
                width[k] = v5;
            end else if (word == "wave") begin
                integer samples;
                integer j;
                count = $fscanf(fd, "%d %d", k, samples);
                if (count != 2 || k < 0 || k >= PATHS || samples < 2 || samples > MAX_WAVE)
                    fail("a wave line does not hold an index and a sample count");
                for (j = 0; j < samples; j++) begin
                    count = $fscanf(fd, "%g", value);
                    if (count != 1 || value < 0.0)
                        fail("a wave line lacks a conductance");
                    wave[k][j] = value;
                end
                wave_samples[k] = samples;
            end else if (word == "tone") begin
                count = $fscanf(fd, "%g %g %g %g", v1, v2, v3, v4);
                if (count != 4)
                    fail("a tone line does not hold four numbers");
                if (tones >= MAX_TONES)
                    fail("too many tones");
                tone_freq[tones]   = v1;
                tone_settle[tones] = v2;
                tone_window[tones] = v3;
                tone_peak[tones]   = v4;
                tones++;
            end else begin
                count = $fscanf(fd, "%g", value);
                if (count != 1)
                    fail("a setting has no number");
                case (word)
                    "fs":     fs               = value;
                    "source": source_ohm       = value;
                    "load":   load_ohm         = value;
                    "cin":    cin              = value;
                    "cout":   cout             = value;
                    "steps":  steps_per_period = $rtoi(value);
                    default:  fail("unknown setting in the parameter file");
                endcase
            end
        end
        $fclose(fd);

        if (fs <= 0.0 || source_ohm <= 0.0 || load_ohm <= 0.0 || cin < 0.0 || cout < 0.0
                || steps_per_period < 16)
            fail("fs, source, load, cin, cout or steps is missing or out of range");
        for (k = 0; k < PATHS; k++)
            if (rsw[k] <= 0.0 || cap[k] <= 0.0 || ctop[k] < 0.0 || width[k] < 0.0
                    || width[k] >= 1.0 / fs)
                fail("a path is missing or out of range");
        if (tones == 0)
            fail("no tone to simulate");
    endtask

    //--------------------------------------------------------------------------
    // Switch windows
    //--------------------------------------------------------------------------

    // Part of the step [t0, t1] during which switch k conducts. The window
    // repeats every period and may cross a period boundary.
    function automatic real conducting(input integer k, input real t0, input real t1);
        real period;
        real opens;
        real overlap;
        period  = 1.0 / fs;
        overlap = 0.0;
        opens   = start[k] + period * $floor((t0 - start[k]) / period);
        while (opens <= t1) begin
            if (opens + width[k] > t0)
                overlap += ((opens + width[k] < t1) ? opens + width[k] : t1)
                           - ((opens > t0) ? opens : t0);
            opens += period;
        end
        return overlap / (t1 - t0);
    endfunction

    // Conductance of switch k over the step [t0, t1], from its sampled
    // waveform when given, else from its window and on resistance
    function automatic real switch_conductance(input integer k, input real t0, input real t1);
        real    period, position, fraction, middle;
        integer j;
        if (wave_samples[k] == 0)
            return conducting(k, t0, t1) / rsw[k];
        period   = 1.0 / fs;
        middle   = 0.5 * (t0 + t1);
        position = (middle - period * $floor(middle / period)) / period * wave_samples[k];
        j        = $rtoi($floor(position));
        fraction = position - j;
        j        = j % wave_samples[k];
        return wave[k][j] * (1.0 - fraction) + wave[k][(j + 1) % wave_samples[k]] * fraction;
    endfunction

    //--------------------------------------------------------------------------
    // One tone
    //--------------------------------------------------------------------------

    // Backward Euler on the nodal equations. Each top-plate equation is solved
    // for its node and put into the rf_in and rf_out equations, which leaves a
    // 2 by 2 system a step.
    task automatic simulate(input integer n, output real out_re, output real out_im,
                            output real src_re, output real src_im,
                            output real in_re, output real in_im);
        real    h, t, stop, omega, overlap, weight;
        real    vin_old, vout_old, vsource_old, phase_old, phase;
        real    g [PATHS];
        real    a [PATHS];
        real    b [PATHS];
        real    d [PATHS];
        real    r [PATHS];
        real    m11, m12, m21, m22, i1, i2, det;
        real    vout_prev, vsource_prev, vin_prev;
        integer k;
        integer step, total;

        h     = 1.0 / (fs * steps_per_period);
        stop  = tone_settle[n] + tone_window[n];
        total = $rtoi($ceil(stop / h));
        omega = 2.0 * PI * tone_freq[n];

        vsource = tone_peak[n];
        vin     = 0.0;
        vout    = 0.0;
        for (k = 0; k < PATHS; k++)
            top[k] = 0.0;
        out_re = 0.0;  out_im = 0.0;
        src_re = 0.0;  src_im = 0.0;
        in_re  = 0.0;  in_im  = 0.0;

        for (step = 0; step < total; step++) begin
            t           = step * h;
            vin_old     = vin;
            vout_old    = vout;
            vsource_old = vsource;
            vsource     = tone_peak[n] * $cos(omega * (t + h));

            // Top plate k: g (vin - top) = ctop d(top)/dt + cap d(top - vout)/dt
            for (k = 0; k < PATHS; k++) begin
                g[k] = switch_conductance(k, t, t + h);
                a[k] = ctop[k] / h;
                b[k] = cap[k] / h;
                d[k] = g[k] + a[k] + b[k];
                r[k] = a[k] * top[k] + b[k] * (top[k] - vout_old);
            end

            // rf_in: (vsource - vin) / source_ohm = cin d(vin)/dt + sum of g (vin - top)
            m11 = 1.0 / source_ohm + cin / h;
            m12 = 0.0;
            i1  = vsource / source_ohm + cin / h * vin_old;
            for (k = 0; k < PATHS; k++) begin
                m11 += g[k] * (a[k] + b[k]) / d[k];
                m12 -= g[k] * b[k] / d[k];
                i1  += g[k] * r[k] / d[k];
            end

            // rf_out: sum of cap d(top - vout)/dt = vout / load_ohm + cout d(vout)/dt
            m21 = 0.0;
            m22 = 1.0 / load_ohm + cout / h;
            i2  = cout / h * vout_old;
            for (k = 0; k < PATHS; k++) begin
                m21 -= b[k] * g[k] / d[k];
                m22 += b[k] * (g[k] + a[k]) / d[k];
                i2  += b[k] * r[k] / d[k] - b[k] * (top[k] - vout_old);
            end

            det  = m11 * m22 - m12 * m21;
            vin  = (i1 * m22 - m12 * i2) / det;
            vout = (m11 * i2 - m21 * i1) / det;
            for (k = 0; k < PATHS; k++)
                top[k] = (g[k] * vin + b[k] * vout + r[k]) / d[k];

            // Phasors over the window, trapezoid rule
            overlap = ((t + h < stop) ? t + h : stop)
                      - ((t > tone_settle[n]) ? t : tone_settle[n]);
            if (overlap > 0.0) begin
                weight    = 0.5 * overlap * 2.0 / tone_window[n];
                phase_old = omega * t;
                phase     = omega * (t + h);
                out_re += weight * (vout_old * $cos(phase_old) + vout * $cos(phase));
                out_im -= weight * (vout_old * $sin(phase_old) + vout * $sin(phase));
                src_re += weight * (vsource_old * $cos(phase_old) + vsource * $cos(phase));
                src_im -= weight * (vsource_old * $sin(phase_old) + vsource * $sin(phase));
                in_re  += weight * (vin_old * $cos(phase_old) + vin * $cos(phase));
                in_im  -= weight * (vin_old * $sin(phase_old) + vin * $sin(phase));
            end
        end
    endtask

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------

    initial begin
        string  params_path;
        string  out_path;
        integer fd;
        integer n;
        real    out_re, out_im, src_re, src_im, in_re, in_im;

        if (!$value$plusargs("params=%s", params_path))
            fail("no +params=FILE");
        if (!$value$plusargs("out=%s", out_path))
            fail("no +out=FILE");
        read_params(params_path);

        fd = $fopen(out_path, "w");
        if (fd == 0)
            fail({"cannot write ", out_path});
        $fdisplay(fd, "# tone_hz out_re out_im source_re source_im in_re in_im");
        for (n = 0; n < tones; n++) begin
            simulate(n, out_re, out_im, src_re, src_im, in_re, in_im);
            $fdisplay(fd, "tone %.9e %.9e %.9e %.9e %.9e %.9e %.9e", tone_freq[n],
                      out_re, out_im, src_re, src_im, in_re, in_im);
        end
        $fdisplay(fd, "end");
        $fclose(fd);
        $finish;
    end

endmodule

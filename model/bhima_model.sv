// Real-number model of bhima_buffer: the two-stage op-amp closed through its own divider.
module bhima_model #(
    // Time step of the bench's clock (elaboration only, never read from a file)
    parameter real DT = 0.5e-9,                // s

    // Typical corner (tt, 1.8 V, 27 C): the model bench on the extracted core and divider,
    // signoff sim signoff/bhima.toml model --corner tt
    // FAST MODE
    parameter real A0_FAST        = 3934.2,      // V/V at vout = 0.8 V
    parameter real A0_BOTTOM_FAST = 3379.6,      // V/V at vout = 0.4 V
    parameter real A0_TOP_FAST    = 3962.7,      // V/V at vout = 1.2 V
    parameter real GBW_FAST       = 7.1176e6,    // Hz
    parameter real P2_FAST        = 35.609e6,    // Hz
    parameter real SR_RISE_FAST   = 5.1414e6,    // V/s
    parameter real SR_FALL_FAST   = 5.8621e6,    // V/s
    parameter real VOS_FAST       = 0.3416e-3,   // V, input-referred
    parameter real R1_FAST        = 200.00e3,    // ohm, vout to fb
    parameter real R2_FAST        = 200.00e3,    // ohm, fb to ground
    parameter real CF_FAST        = 0.5036e-12,  // F, across R1
    parameter real CFB_FAST       = 0.5944e-12,  // F, on fb besides Cf
    parameter real CX_FAST        = 0.1219e-12,  // F, the share of CFB that returns to vin
    // LOW-POWER MODE
    parameter real A0_LP          = 1603.5,
    parameter real A0_BOTTOM_LP   = 1566.3,
    parameter real A0_TOP_LP      = 1478.4,
    parameter real GBW_LP         = 0.77731e6,
    parameter real P2_LP          = 5.0874e6,
    parameter real SR_RISE_LP     = 0.47949e6,
    parameter real SR_FALL_LP     = 0.53698e6,
    parameter real VOS_LP         = 0.5573e-3,
    parameter real R1_LP          = 200.00e3,
    parameter real R2_LP          = 200.00e3,
    parameter real CF_LP          = 0.5036e-12,
    parameter real CFB_LP         = 0.4848e-12,
    parameter real CX_LP          = 0.0432e-12,
    // MODE CHANGE
    // The model bench does not measure these. Both changes first push vout up: by 28.7 mV to fast
    // and 32.9 mV to low power in the acquire bench under the controller at tt (extracted core and
    // divider). The change to low power then undershoots slowly, which a step on vout does not follow.
    parameter real KICK_TO_FAST   = 28.7e-3,     // V on vout at a change to fast mode
    parameter real KICK_TO_LP     = 32.9e-3      // V on vout at a change to low-power mode
) (
    input  logic step,   // each rising edge advances the model by DT
    input  real  vin,    // V at the amplifier's input
    input  logic fast,   // mode pin: 1 fast, 0 low power
    output real  vout    // V
);

    localparam bit  LP = 1'b0, FAST = 1'b1;
    localparam int  FIGURES = 28;              // names a parameter file must hold
    localparam real PI = 3.14159265358979;
    localparam real V_MID = 0.8;               // vout where A0 is read, and the span to either end
    localparam real V_SPAN = 0.4;

    // FIGURES PER MODE
    real a0 [2], a0_bottom [2], a0_top [2], gbw [2], p2 [2], sr_rise [2], sr_fall [2], vos [2];
    real r1 [2], r2 [2], cf [2], cfb [2], cx [2];
    real kick [2];

    initial begin
        a0        = '{A0_LP, A0_FAST};
        a0_bottom = '{A0_BOTTOM_LP, A0_BOTTOM_FAST};
        a0_top    = '{A0_TOP_LP, A0_TOP_FAST};
        gbw       = '{GBW_LP, GBW_FAST};
        p2        = '{P2_LP, P2_FAST};
        sr_rise   = '{SR_RISE_LP, SR_RISE_FAST};
        sr_fall   = '{SR_FALL_LP, SR_FALL_FAST};
        vos       = '{VOS_LP, VOS_FAST};
        r1        = '{R1_LP, R1_FAST};
        r2        = '{R2_LP, R2_FAST};
        cf        = '{CF_LP, CF_FAST};
        cfb       = '{CFB_LP, CFB_FAST};
        cx        = '{CX_LP, CX_FAST};
        kick      = '{KICK_TO_LP, KICK_TO_FAST};
        read_figures();
    end

    // PARAMETER FILE
    // +params=FILE replaces every figure: lines "NAME value", each name once. A file that can't be
    // opened, an unknown or repeated name, a missing name or a value that isn't a number stops the
    // run, so that a bad file never leaves the defaults in place.
    task automatic read_figures();
        string path, name;
        real value;
        int file, count;
        bit seen [string];

        if (!$value$plusargs("params=%s", path)) return;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "bhima_model: cannot open the parameter file %s", path);
        forever begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == -1) break;
            if (count != 2) $fatal(1, "bhima_model: %s: a line is not NAME value (after %0d names)", path, seen.num());
            if (seen.exists(name)) $fatal(1, "bhima_model: %s: %s given twice", path, name);
            seen[name] = 1'b1;
            set_figure(path, name, value);
        end
        $fclose(file);
        if (seen.num() != FIGURES) $fatal(1, "bhima_model: %s holds %0d of the %0d figures", path, seen.num(), FIGURES);
    endtask

    task automatic set_figure(string path, string name, real value);
        bit signed_figure;
        signed_figure = name.substr(0, 2) == "VOS" || name.substr(0, 3) == "KICK";
        if (!signed_figure && !(value > 0.0)) $fatal(1, "bhima_model: %s: %s = %g must be positive", path, name, value);
        case (name)
            "A0_FAST":        a0[FAST] = value;
            "A0_BOTTOM_FAST": a0_bottom[FAST] = value;
            "A0_TOP_FAST":    a0_top[FAST] = value;
            "GBW_FAST":       gbw[FAST] = value;
            "P2_FAST":        p2[FAST] = value;
            "SR_RISE_FAST":   sr_rise[FAST] = value;
            "SR_FALL_FAST":   sr_fall[FAST] = value;
            "VOS_FAST":       vos[FAST] = value;
            "R1_FAST":        r1[FAST] = value;
            "R2_FAST":        r2[FAST] = value;
            "CF_FAST":        cf[FAST] = value;
            "CFB_FAST":       cfb[FAST] = value;
            "CX_FAST":        cx[FAST] = value;
            "A0_LP":          a0[LP] = value;
            "A0_BOTTOM_LP":   a0_bottom[LP] = value;
            "A0_TOP_LP":      a0_top[LP] = value;
            "GBW_LP":         gbw[LP] = value;
            "P2_LP":          p2[LP] = value;
            "SR_RISE_LP":     sr_rise[LP] = value;
            "SR_FALL_LP":     sr_fall[LP] = value;
            "VOS_LP":         vos[LP] = value;
            "R1_LP":          r1[LP] = value;
            "R2_LP":          r2[LP] = value;
            "CF_LP":          cf[LP] = value;
            "CFB_LP":         cfb[LP] = value;
            "CX_LP":          cx[LP] = value;
            "KICK_TO_FAST":   kick[FAST] = value;
            "KICK_TO_LP":     kick[LP] = value;
            default: $fatal(1, "bhima_model: %s: unknown name %s", path, name);
        endcase
    endtask

    // DC ERROR
    // The input error that holds vout at v: V_MID/A0, plus the integral of 1/A from V_MID, with 1/A
    // linear between the three points where A0 is read and flat beyond them.
    function automatic real dc_error(real v, bit m);
        real g_mid, g_end, v_end, v_inside, g_inside;
        g_mid    = 1.0 / a0[m];
        g_end    = v >= V_MID ? 1.0 / a0_top[m] : 1.0 / a0_bottom[m];
        v_end    = v >= V_MID ? V_MID + V_SPAN : V_MID - V_SPAN;
        v_inside = (v - V_MID) / (v_end - V_MID) > 1.0 ? v_end : v;
        g_inside = g_mid + (g_end - g_mid) * (v_inside - V_MID) / (v_end - V_MID);
        return V_MID * g_mid + (v_inside - V_MID) * (g_mid + g_inside) / 2.0 + (v - v_inside) * g_end;
    endfunction

    // STATE
    real x1;          // Miller integrator, V (vout before the second pole)
    real vfb;         // divider tap, V
    real vin_last;
    bit  mode_last;
    bit  started;

    initial begin
        vout    = 0.0;
        started = 1'b0;
    end

    always @(posedge step) begin : advance
        bit  m;
        real beta0, ctotal, tau, integrator, tap, output_last, output_next, error, drive, slew;

        m           = fast ? FAST : LP;
        beta0       = r2[m] / (r1[m] + r2[m]);
        ctotal      = cf[m] + cfb[m];
        tau         = ctotal * r1[m] * r2[m] / (r1[m] + r2[m]);
        integrator  = x1;
        tap         = vfb;
        output_last = vout;

        // start at the DC solution for the first input
        if (!started) begin
            output_last = (vin + vos[m]) / beta0;
            integrator  = output_last;
            tap         = beta0 * output_last;
        end

        // mode change: vout and the integrator kicked, then recovering in the new mode
        else if (m != mode_last) begin
            integrator  = integrator + kick[m];
            tap         = tap + cf[m] / ctotal * kick[m];
            output_last = output_last + kick[m];
        end

        // input's share of fb through the pair
        if (started) tap = tap + cx[m] / ctotal * (vin - vin_last);

        // first stage: the pair's tanh into the Miller integrator
        error      = vin + vos[m] - tap;
        drive      = 2.0 * PI * gbw[m] * error;
        slew       = drive > 0.0 ? sr_rise[m] : sr_fall[m];
        integrator = integrator + DT * (slew * $tanh(drive / slew) - 2.0 * PI * gbw[m] * dc_error(integrator, m));

        // second pole
        output_next = output_last + (integrator - output_last) * (1.0 - $exp(-2.0 * PI * p2[m] * DT));

        // divider: Cf carries the step of vout to fb, then R1, R2 and the node's capacitance relax it
        tap = tap + cf[m] / ctotal * (output_next - output_last);
        tap = tap + (beta0 * output_next - tap) * (1.0 - $exp(-DT / tau));

        x1        <= integrator;
        vfb       <= tap;
        vout      <= output_next;
        vin_last  <= vin;
        mode_last <= m;
        started   <= 1'b1;
    end

endmodule

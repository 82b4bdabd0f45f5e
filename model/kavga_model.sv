`timescale 1ns / 1ps

// Amplitudes are 30 GHz phasor magnitudes. rf_inp and rf_inn carry the source emf of each side behind
// 50 ohm, so the port term |1 + Sdd11| of the code sets what the input detector sees.
module kavga_model #(
    parameter        PARAMS         = "",
    parameter real   LOOP_OFFSET_DB = 0.0,
    parameter bit    GAIN_ONLY      = 1'b0,
    parameter real   WAKE_NS        = 30.0
) (
    input  real        rf_inp,
    input  real        rf_inn,
    output real        rf_outp,
    output real        rf_outn,
    output real        rf_phase_deg,
    input  real        vdd,
    input  real        vss,
    input  logic       clk,
    input  logic [4:0] code,
    input  logic       sense_en,
    output logic       cmp_out,
    input  real        rf_hz,
    input  real        gain_shift_db
);

    localparam int BITS = 5;
    localparam int MAX_FREQS = 16;
    localparam int MAX_LEVELS = 16;
    localparam real Z_DIFF = 100.0;

    // per frequency: value at code 31, then the drop when bit k is 0
    int  freqs;
    real freq_hz  [MAX_FREQS];
    real gain_fit [MAX_FREQS][BITS + 1];
    real phase_fit[MAX_FREQS][BITS + 1];
    real term_fit [MAX_FREQS][BITS + 1];

    // chains: detector output against the power at the chain's own input
    int  levels_in, levels_out;
    real chain_in_dbm [MAX_LEVELS], chain_in_v [MAX_LEVELS];
    real chain_out_dbm[MAX_LEVELS], chain_out_v[MAX_LEVELS];
    real rest_in_v, rest_out_v;

    // taps and comparator: port ratio at which cmp_out flips, taken at ref_dbm on the input port
    real tap_db, pad_db, flip_db, ref_dbm;

    real det_in, det_out, threshold_v;
    real port_in, port_out;

    // design values
    task automatic design_values();
        freqs = 2;
        freq_hz[0] = 28e9;
        freq_hz[1] = 32e9;
        for (int f = 0; f < 2; f++) begin
            gain_fit[f][0]  = 8.0;
            phase_fit[f][0] = 0.0;
            term_fit[f][0]  = 0.0;
            for (int k = 0; k < BITS; k++) begin
                gain_fit[f][k + 1]  = 0.5 * (1 << k);
                phase_fit[f][k + 1] = 0.0;
                term_fit[f][k + 1]  = 0.0;
            end
        end

        // square law from 0.95 V, 0.12 V at -20 dBm, saturating at 0.85 V of swing
        levels_in = 11;
        levels_out = 11;
        rest_in_v = 0.95;
        rest_out_v = 0.95;
        for (int j = 0; j < 11; j++) begin
            chain_in_dbm[j]  = -50.0 + 4.0 * j;
            chain_out_dbm[j] = chain_in_dbm[j];
            chain_in_v[j]    = rest_in_v - 0.85 * (1.0 - $exp(-0.12 / 0.85 * 10.0 ** ((chain_in_dbm[j] + 20.0) / 10.0)));
            chain_out_v[j]   = chain_in_v[j];
        end

        tap_db  = 0.0;
        pad_db  = 3.25;
        flip_db = 3.25;
        ref_dbm = -20.0;
    endtask

    // parameter file: one "name i j value" a line
    localparam int NAMES = 14;

    function automatic string name_of(input int n);
        case (n)
            0: return "freq_hz";        1: return "gain_fit_db";    2: return "phase_fit_deg";
            3: return "term_fit_db";    4: return "chain_in_dbm";   5: return "chain_in_v";
            6: return "chain_out_dbm";  7: return "chain_out_v";    8: return "rest_in_v";
            9: return "rest_out_v";     10: return "tap_db";        11: return "pad_db";
            12: return "flip_db";       default: return "ref_dbm";
        endcase
    endfunction

    task automatic read_params(input string path);
        int    file, found, n;
        integer i, j;
        string name;
        real   value;
        bit [NAMES-1:0] seen;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "kavga_model: can't open %s", path);
        freqs = 0;
        if (!GAIN_ONLY) begin
            levels_in = 0;
            levels_out = 0;
        end
        seen = '0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%s %d %d %g\n", name, i, j, value);
            if (found != -1) begin
                if (found != 4 || $isunknown(i) || $isunknown(j))
                    $fatal(1, "kavga_model: %s: garbled line at %s", path, name);
                if (i < 0 || i >= MAX_FREQS || j < 0 || j > BITS)
                    $fatal(1, "kavga_model: %s: index out of range in %s %0d %0d", path, name, i, j);
                n = -1;
                for (int k = 0; k < NAMES; k++)
                    if (name == name_of(k)) n = k;
                case (n)
                    0:  begin freq_hz[i] = value; if (i + 1 > freqs) freqs = i + 1; end
                    1:  gain_fit[i][j] = value;
                    2:  phase_fit[i][j] = value;
                    3:  term_fit[i][j] = value;
                    4:  begin chain_in_dbm[i] = value; if (i + 1 > levels_in) levels_in = i + 1; end
                    5:  chain_in_v[i] = value;
                    6:  begin chain_out_dbm[i] = value; if (i + 1 > levels_out) levels_out = i + 1; end
                    7:  chain_out_v[i] = value;
                    8:  rest_in_v = value;
                    9:  rest_out_v = value;
                    10: tap_db = value;
                    11: pad_db = value;
                    12: flip_db = value;
                    13: ref_dbm = value;
                    default: $fatal(1, "kavga_model: %s: unknown parameter %s", path, name);
                endcase
                seen[n] = 1'b1;
            end
        end
        $fclose(file);

        // a gain-only file holds the code tables and leaves the chains at their design values
        for (int k = 0; k < (GAIN_ONLY ? 4 : NAMES); k++)
            if (!seen[k]) $fatal(1, "kavga_model: %s lacks %s", path, name_of(k));
        if (GAIN_ONLY && seen[NAMES-1:4] != '0)
            $fatal(1, "kavga_model: %s holds chain parameters, which a gain-only model ignores", path);
        if (freqs < 2 || (!GAIN_ONLY && (levels_in < 3 || levels_out < 3)))
            $fatal(1, "kavga_model: %s: too few frequencies or levels", path);
    endtask

    // code terms, linear between the characterised frequencies
    function automatic real fitted(input int view, input logic [4:0] setting, input real hz);
        int  low;
        real share, near, far;

        low = 0;
        while (low < freqs - 2 && hz > freq_hz[low + 1]) low++;
        share = (hz - freq_hz[low]) / (freq_hz[low + 1] - freq_hz[low]);
        near = code_sum(view, low, setting);
        far = code_sum(view, low + 1, setting);
        return near + share * (far - near);
    endfunction

    function automatic real code_sum(input int view, input int f, input logic [4:0] setting);
        real total;

        total = view == 0 ? gain_fit[f][0] : view == 1 ? phase_fit[f][0] : term_fit[f][0];
        for (int k = 0; k < BITS; k++)
            if (!setting[k])
                total -= view == 0 ? gain_fit[f][k + 1] : view == 1 ? phase_fit[f][k + 1] : term_fit[f][k + 1];
        return total;
    endfunction

    function automatic real gain_db(input logic [4:0] setting, input real hz);
        return fitted(0, setting, hz) + gain_shift_db;
    endfunction

    function automatic real phase_deg(input logic [4:0] setting, input real hz);
        return fitted(1, setting, hz);
    endfunction

    function automatic real term_db(input logic [4:0] setting, input real hz);
        return fitted(2, setting, hz);
    endfunction

    // chain transfer: log of the swing from rest, linear in dBm between levels, held beyond the last
    function automatic real chain(input int side, input real dbm);
        int  low, levels;
        real x0, x1, y0, y1, rest, last, polarity;

        levels = side == 0 ? levels_in : levels_out;
        rest = side == 0 ? rest_in_v : rest_out_v;
        last = side == 0 ? chain_in_v[levels - 1] : chain_out_v[levels - 1];
        polarity = last < rest ? -1.0 : 1.0;
        if (dbm >= (side == 0 ? chain_in_dbm[levels - 1] : chain_out_dbm[levels - 1])) return last;
        low = 0;
        while (low < levels - 2 && dbm > (side == 0 ? chain_in_dbm[low + 1] : chain_out_dbm[low + 1])) low++;
        x0 = side == 0 ? chain_in_dbm[low]     : chain_out_dbm[low];
        x1 = side == 0 ? chain_in_dbm[low + 1] : chain_out_dbm[low + 1];
        y0 = $ln(polarity * ((side == 0 ? chain_in_v[low]     : chain_out_v[low])     - rest));
        y1 = $ln(polarity * ((side == 0 ? chain_in_v[low + 1] : chain_out_v[low + 1]) - rest));
        return rest + polarity * $exp(y0 + (dbm - x0) * (y1 - y0) / (x1 - x0));
    endfunction

    // the detectors pull down with power, so the output chain sees more when det_out is the lower
    function automatic real excess(input real output_v, input real input_v);
        return chain_out_v[levels_out - 1] < rest_out_v ? input_v - output_v : output_v - input_v;
    endfunction

    function automatic real dbm(input real amplitude);
        return 10.0 * $log10(amplitude * amplitude / (2.0 * Z_DIFF) * 1e3 + 1e-30);
    endfunction

    logic ready = 1'b0;

    initial begin
        design_values();
        if (PARAMS != "") read_params(PARAMS);
        if ((chain_in_v[levels_in - 1] < rest_in_v) != (chain_out_v[levels_out - 1] < rest_out_v))
            $fatal(1, "kavga_model: the two detector chains swing in opposite directions");
        threshold_v = excess(chain(1, ref_dbm + flip_db + LOOP_OFFSET_DB - pad_db), chain(0, ref_dbm - tap_db));
        ready = 1'b1;
    end

    // signal path
    logic powered, known;

    always @(ready, rf_inp, rf_inn, vdd, vss, code, rf_hz, gain_shift_db) begin
        powered = vdd - vss >= 1.14 && vdd - vss <= 1.26;
        known = !$isunknown(code);
        if (powered && known) begin
            port_in  = (rf_inp - rf_inn) / 2.0 * 10.0 ** (term_db(code, rf_hz) / 20.0);
            port_out = (rf_inp - rf_inn) / 2.0 * 10.0 ** (gain_db(code, rf_hz) / 20.0);
            rf_phase_deg = phase_deg(code, rf_hz);
        end else begin
            port_in  = 0.0;
            port_out = 0.0;
            rf_phase_deg = 0.0;
        end
        rf_outp = port_out / 2.0;
        rf_outn = -port_out / 2.0;
        det_in  = chain(0, dbm(port_in) - tap_db);
        det_out = chain(1, dbm(port_out) - pad_db);
    end

    // sensing chain, settled WAKE_NS after sense_en rises; an earlier decision reads x
    realtime woken_at = 0.0;

    always @(posedge sense_en) woken_at = $realtime;

    // comparator, decided on the falling edge; asleep, its latch is held in precharge and keeps the last decision
    always @(negedge clk)
        if (sense_en === 1'b0)
            cmp_out <= cmp_out;
        else if (sense_en === 1'b1 && ready && powered && known && $realtime - woken_at >= WAKE_NS)
            cmp_out <= excess(det_out, det_in) > threshold_v;
        else
            cmp_out <= 1'bx;

endmodule

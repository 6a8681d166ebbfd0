// Testbench of the real-number model: a DC level that steps once, plus two tones, at a fixed code.
// The parameters come from flarix_model_parameters.svh, which flarix.model writes for each corner.
`timescale 1ps / 1ps

module flarix_model_tb;

    `include "flarix_model_parameters.svh"

    localparam real PI = 3.14159265358979323846;
    localparam real TICK_PS = PHASE_SECONDS * (1 + BW) * 1e12 / SUBSTEPS;

    logic       tick = 1'b0;
    logic       reset = 1'b1;
    logic [3:0] code;
    real        vin;
    real        vout;
    real        vh;
    logic       phase_start;

    flarix_model #(
        .SUBSTEPS(SUBSTEPS), .PHASE_SECONDS(PHASE_SECONDS), .BW(BW),
        .GM_CODE0(GM_CODE0), .GM_CODE8(GM_CODE8), .GM_CODE15(GM_CODE15),
        .G3_CODE0(G3_CODE0), .G3_CODE8(G3_CODE8), .G3_CODE15(G3_CODE15),
        .GH_CODE0(GH_CODE0), .GH_CODE8(GH_CODE8), .GH_CODE15(GH_CODE15),
        .C_TRANSCONDUCTOR(C_TRANSCONDUCTOR),
        .C_HP(C_HP), .C_MP(C_MP), .C_OP(C_OP), .C_HN(C_HN), .C_MN(C_MN), .C_ON(C_ON),
        .C_UNIT0(C_UNIT0), .C_UNIT1(C_UNIT1), .C_UNIT2(C_UNIT2),
        .C_UNIT3(C_UNIT3), .C_UNIT4(C_UNIT4), .C_UNIT5(C_UNIT5),
        .C_ADC(C_ADC), .ADC_TRACK_PHASES(ADC_TRACK_PHASES), .ADC_PERIOD_PHASES(ADC_PERIOD_PHASES)
    ) model (
        .tick(tick), .reset(reset), .code(code), .vin(vin), .vout(vout), .vh(vh), .phase_start(phase_start)
    );

    // stimulus
    string samples;
    int    code_value;
    real   level_high;
    real   level_low;
    real   level_seconds;
    real   tone1_volts;
    real   tone1_hz;
    real   tone2_volts;
    real   tone2_hz;
    real   record_seconds;
    real   stop_seconds;
    real   vin_at_tick;
    int    file;
    int    written = 0;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "flarix_model_tb: +%s=VALUE is missing", name);
        return value;
    endfunction

    function automatic real input_voltage(input real seconds);
        real level;
        level = (seconds < level_seconds) ? level_high : level_low;
        return level + tone1_volts * $cos(2.0 * PI * tone1_hz * seconds) + tone2_volts * $cos(2.0 * PI * tone2_hz * seconds);
    endfunction

    initial begin
        if (!$value$plusargs("samples=%s", samples))
            $fatal(1, "flarix_model_tb: +samples=PATH is missing");
        if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 15)
            $fatal(1, "flarix_model_tb: +code=0..15 is missing");
        level_high = required("level_high");
        level_low = required("level_low");
        level_seconds = required("level_seconds");
        tone1_volts = required("tone1_volts");
        tone1_hz = required("tone1_hz");
        tone2_volts = required("tone2_volts");
        tone2_hz = required("tone2_hz");
        record_seconds = required("record_seconds");
        stop_seconds = required("stop_seconds");
        if (!(stop_seconds > record_seconds && record_seconds >= 0.0))
            $fatal(1, "flarix_model_tb: the record must start before it stops");
        code = code_value[3:0];
        vin = input_voltage(TICK_PS * 0.5e-12);
        vin_at_tick = vin;
        file = $fopen(samples, "w");
        if (file == 0)
            $fatal(1, "flarix_model_tb: %s can't be written", samples);
        $fwrite(file, "time vin vout vh\n");
        repeat (2) @(negedge tick);
        reset = 1'b0;
    end

    // Ticks rise at odd multiples of half a tick, and the input is set half a tick ahead.
    always #(TICK_PS / 2.0) tick = ~tick;

    always @(negedge tick) begin
        if (phase_start && $realtime * 1e-12 >= record_seconds) begin
            $fwrite(file, "%.12e %.12e %.12e %.12e\n", $realtime * 1e-12 - TICK_PS * 0.5e-12, vin_at_tick, vout, vh);
            written++;
        end
        vin_at_tick = vin;
        vin = input_voltage($realtime * 1e-12 + TICK_PS * 0.5e-12);
        if ($realtime * 1e-12 >= stop_seconds) begin
            $fclose(file);
            if (written < 16)
                $fatal(1, "flarix_model_tb: only %0d samples written", written);
            $finish;
        end
    end

endmodule

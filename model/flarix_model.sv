// Real-number model of the Flarix filter, one tick per integration substep.
// The transconductor pushes i = Gm v - G3 v^3 into H+ and its negative into H-, less the loss G_H at
// each H node, and the current integrates on the H island (CH and the unit there) through each phase.
// At every phase boundary the six sampling units leave their places with the island's voltage and
// share charge at the next place, and the ADC's capacitor joins O+ and O- while it tracks.

`timescale 1ps / 1ps

module flarix_model #(
    parameter int  SUBSTEPS = 10,
    parameter real PHASE_SECONDS = 5e-9,
    // bw high: each phase lasts two clock periods, so the ring runs at half the rate
    parameter int  BW = 0,

    // transconductance per output, its cubic term and the loss at each H node, at codes 0, 8 and 15
    parameter real GM_CODE0 = 0.0,
    parameter real GM_CODE8 = 0.0,
    parameter real GM_CODE15 = 0.0,
    parameter real G3_CODE0 = 0.0,
    parameter real G3_CODE8 = 0.0,
    parameter real G3_CODE15 = 0.0,
    parameter real GH_CODE0 = 0.0,
    parameter real GH_CODE8 = 0.0,
    parameter real GH_CODE15 = 0.0,

    // transconductor and CMFB at each H node
    parameter real C_TRANSCONDUCTOR = 0.0,

    // ring nodes with their gates and wiring, places H+ M+ O+ H- M- O-
    parameter real C_HP = 0.0,
    parameter real C_MP = 0.0,
    parameter real C_OP = 0.0,
    parameter real C_HN = 0.0,
    parameter real C_MN = 0.0,
    parameter real C_ON = 0.0,

    // sampling units with their gates and wiring
    parameter real C_UNIT0 = 0.0,
    parameter real C_UNIT1 = 0.0,
    parameter real C_UNIT2 = 0.0,
    parameter real C_UNIT3 = 0.0,
    parameter real C_UNIT4 = 0.0,
    parameter real C_UNIT5 = 0.0,

    // ADC sampling capacitor between O+ and O-, tracking the first ADC_TRACK_PHASES of every
    // ADC_PERIOD_PHASES and keeping its charge while it holds
    parameter real C_ADC = 0.0,
    parameter int  ADC_TRACK_PHASES = 10,
    parameter int  ADC_PERIOD_PHASES = 20
) (
    input  logic       tick,
    input  logic       reset,
    input  logic [3:0] code,
    input  real        vin,
    output real        vout,
    output real        vh,
    output logic       phase_start
);

    localparam int  HP = 0, MP = 1, OP = 2, HN = 3, MN = 4, ON = 5;
    localparam real STEP_SECONDS = PHASE_SECONDS * (1 + BW) / SUBSTEPS;

    real node_voltage [0:5];
    real unit_voltage [0:5];
    real adc_voltage;
    real current_before;
    int  phase;
    int  substep;
    int  adc_phase;

    function automatic real ring_capacitance(input int place);
        case (place)
            HP: return C_HP + C_TRANSCONDUCTOR;
            MP: return C_MP;
            OP: return C_OP;
            HN: return C_HN + C_TRANSCONDUCTOR;
            MN: return C_MN;
            default: return C_ON;
        endcase
    endfunction

    function automatic real unit_capacitance(input int unit);
        case (unit)
            0: return C_UNIT0;
            1: return C_UNIT1;
            2: return C_UNIT2;
            3: return C_UNIT3;
            4: return C_UNIT4;
            default: return C_UNIT5;
        endcase
    endfunction

    // Unit u sits at place (phase + u) mod 6.
    function automatic int unit_at(input int phase_index, input int place);
        return (place - phase_index + 6) % 6;
    endfunction

    // Trim law
    // The degeneration is a series string, so 1/Gm falls linearly with the code between measured codes.
    function automatic real transconductance(input int trim_code);
        if (trim_code <= 8)
            return 1.0 / (1.0 / GM_CODE0 + (1.0 / GM_CODE8 - 1.0 / GM_CODE0) * trim_code / 8.0);
        return 1.0 / (1.0 / GM_CODE8 + (1.0 / GM_CODE15 - 1.0 / GM_CODE8) * (trim_code - 8) / 7.0);
    endfunction

    function automatic real by_code(input int trim_code, input real at0, input real at8, input real at15);
        if (trim_code <= 8)
            return at0 + (at8 - at0) * trim_code / 8.0;
        return at8 + (at15 - at8) * (trim_code - 8) / 7.0;
    endfunction

    function automatic real output_current(input int trim_code, input real v);
        return transconductance(trim_code) * v - by_code(trim_code, G3_CODE0, G3_CODE8, G3_CODE15) * v * v * v;
    endfunction

    // Loss G_H on an island of capacitance c, by the trapezoidal rule.
    function automatic real integrate(input real v, input real current, input real c, input real gh);
        real a;
        a = gh * STEP_SECONDS / (2.0 * c);
        return (v * (1.0 - a) + STEP_SECONDS * current / c) / (1.0 + a);
    endfunction

    initial begin
        if (GM_CODE0 <= 0.0 || GM_CODE8 <= 0.0 || GM_CODE15 <= 0.0)
            $fatal(1, "flarix_model: a transconductance is not positive");
        if (C_HP <= 0.0 || C_MP <= 0.0 || C_OP <= 0.0 || C_HN <= 0.0 || C_MN <= 0.0 || C_ON <= 0.0)
            $fatal(1, "flarix_model: a ring capacitance is not positive");
        if (C_UNIT0 <= 0.0 || C_UNIT1 <= 0.0 || C_UNIT2 <= 0.0 || C_UNIT3 <= 0.0 || C_UNIT4 <= 0.0 || C_UNIT5 <= 0.0)
            $fatal(1, "flarix_model: a sampling unit capacitance is not positive");
        if (C_ADC < 0.0 || C_TRANSCONDUCTOR < 0.0 || GH_CODE0 < 0.0 || GH_CODE8 < 0.0 || GH_CODE15 < 0.0)
            $fatal(1, "flarix_model: a load is negative");
    end

    always @(posedge tick) begin : step
        int  place;
        int  unit;
        real current_now;
        real current;
        real gh;
        real island;
        real charge_p;
        real charge_n;
        real island_p;
        real island_n;
        real determinant;

        if (reset) begin
            for (place = 0; place < 6; place++) begin
                node_voltage[place] = 0.0;
                unit_voltage[place] = 0.0;
            end
            adc_voltage = 0.0;
            current_before = 0.0;
            phase = 5;
            substep = SUBSTEPS - 1;
            adc_phase = ADC_PERIOD_PHASES - 1;
            phase_start <= 1'b0;
        end else begin
            // transconductor current on the H islands over the last substep
            current_now = output_current(code, vin);
            current = (current_before + current_now) / 2.0;
            current_before = current_now;
            gh = by_code(code, GH_CODE0, GH_CODE8, GH_CODE15);
            island = ring_capacitance(HP) + unit_capacitance(unit_at(phase, HP));
            node_voltage[HP] = integrate(node_voltage[HP], current, island, gh);
            island = ring_capacitance(HN) + unit_capacitance(unit_at(phase, HN));
            node_voltage[HN] = integrate(node_voltage[HN], -current, island, gh);

            substep = (substep + 1) % SUBSTEPS;
            phase_start <= (substep == 0);
            if (substep == 0) begin
                // units leave with their island's voltage
                for (place = 0; place < 6; place++)
                    unit_voltage[unit_at(phase, place)] = node_voltage[place];
                phase = (phase + 1) % 6;
                adc_phase = (adc_phase + 1) % ADC_PERIOD_PHASES;

                // and share charge at the next place
                for (place = 0; place < 6; place++) begin
                    if (place != OP && place != ON) begin
                        unit = unit_at(phase, place);
                        node_voltage[place] = (ring_capacitance(place) * node_voltage[place]
                                               + unit_capacitance(unit) * unit_voltage[unit])
                                              / (ring_capacitance(place) + unit_capacitance(unit));
                    end
                end

                // O+ and O-, joined by the ADC's capacitor while it tracks
                island_p = ring_capacitance(OP) + unit_capacitance(unit_at(phase, OP));
                island_n = ring_capacitance(ON) + unit_capacitance(unit_at(phase, ON));
                charge_p = ring_capacitance(OP) * node_voltage[OP] + unit_capacitance(unit_at(phase, OP)) * unit_voltage[unit_at(phase, OP)];
                charge_n = ring_capacitance(ON) * node_voltage[ON] + unit_capacitance(unit_at(phase, ON)) * unit_voltage[unit_at(phase, ON)];
                if (adc_phase < ADC_TRACK_PHASES) begin
                    charge_p = charge_p + C_ADC * adc_voltage;
                    charge_n = charge_n - C_ADC * adc_voltage;
                    determinant = (island_p + C_ADC) * (island_n + C_ADC) - C_ADC * C_ADC;
                    node_voltage[OP] = ((island_n + C_ADC) * charge_p + C_ADC * charge_n) / determinant;
                    node_voltage[ON] = (C_ADC * charge_p + (island_p + C_ADC) * charge_n) / determinant;
                    adc_voltage = node_voltage[OP] - node_voltage[ON];
                end else begin
                    node_voltage[OP] = charge_p / island_p;
                    node_voltage[ON] = charge_n / island_n;
                end
            end
        end

        vout <= node_voltage[OP] - node_voltage[ON];
        vh <= node_voltage[HP] - node_voltage[HN];
    end

endmodule

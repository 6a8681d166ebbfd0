// Self-checking testbench of the phase sequencer, for the RTL or the synthesised gate netlist (GATES)
`timescale 1ns / 1ps

module flarix_seq_bench;

    localparam real PERIOD = 5.0;
    // Sample point after each rising edge, past the kit models' unit delays and before the falling edge
    localparam real SETTLE = 1.5;
    localparam int ROTATION_CLOCKS = 1000;
    // Clocks from a deposited register value to a legal state, one more with the hold flop deposited high
    localparam int RECOVERY_LIMIT = 1;
    localparam int ORDER_CLOCKS = 12;
    localparam int SYNC_CLOCKS = 2;
    localparam int WATCHDOG_CLOCKS = 20000;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n = 1'bx;
    logic bw = 1'b0;
    wire s1, s2, s3, s4, s5, s6;
    wire [6:1] state = {s6, s5, s4, s3, s2, s1};

    int checks = 0;
    int failures = 0;
    int rotations = 0;
    int register_values = 0;
    int illegal_values = 0;
    int recovery_worst = 0;
    int non_neighbour_cycles = 0;
    int watched_clocks = 0;
    int bw_changes = 0;
    int short_phases = 0;
    int phases[2] = '{0, 0};
    logic [2:0] deposit = 3'b0;
    logic hold_deposit = 1'b0;
    logic [6:1] deposited_state;
    logic [6:1] legal_outputs = 6'b0;

    flarix_seq dut (.clk(clk), .rst_n(rst_n), .bw(bw), .s1(s1), .s2(s2), .s3(s3), .s4(s4), .s5(s5), .s6(s6));

    // Clock, stopped low while clock_on is low
    always begin
        #(PERIOD / 2);
        if (clock_on || clk) clk = ~clk;
    end

    initial begin
        #(PERIOD * WATCHDOG_CLOCKS);
        $display("bench stopped by its watchdog after %0d clocks", WATCHDOG_CLOCKS);
        $fatal(1);
    end

    function automatic bit one_hot(logic [6:1] value);
        return (^value !== 1'bx) && value != 6'b0 && (value & (value - 6'd1)) == 6'b0;
    endfunction

    function automatic logic [6:1] successor(logic [6:1] value);
        return {value[5:1], value[6]};
    endfunction

    // Two hot outputs that are not k and k + 1 (mod 6), or more than two, or an unknown
    function automatic bit non_neighbours(logic [6:1] value);
        int hot;
        if (^value === 1'bx) return 1;
        hot = 0;
        for (int place = 1; place <= 6; place++) hot += value[place];
        if (hot > 2) return 1;
        if (hot < 2) return 0;
        for (int place = 1; place <= 6; place++)
            if (value[place] && value[place % 6 + 1]) return 0;
        return 1;
    endfunction

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 30) $display("fail at %0t ps: %s (state %b)", $realtime, what, state);
        end
    endtask

    // The six codes of the Johnson count
    function automatic bit legal_count(logic [2:0] value);
        return (^value !== 1'bx) && value != 3'b010 && value != 3'b101;
    endfunction

    // Every clock counts once, sampled where the bench reads the state, once reset has set the outputs.
    // While tracking is set (only at a falling edge, away from the sample), each phase between two moves must follow the last in turn and last one clock,
    // or two where bw was high at the edge that began it. The bench changes bw only between edges.
    logic tracking = 1'b0;
    logic edge_bw;
    logic run_bw;
    bit run_started = 0;
    int run_clocks = 0;
    logic [6:1] last_state = 6'b0;

    always @(posedge clk) begin
        edge_bw = bw;
        #(SETTLE);
        if (rst_n !== 1'bx) watched_clocks++;
        if (rst_n !== 1'bx && non_neighbours(state)) begin
            non_neighbour_cycles++;
            check(0, "outputs that are not neighbours");
        end
        if (!tracking) begin
            run_started = 0;
        end else if (state != last_state) begin
            if (run_started) begin
                check(run_clocks == 1 + run_bw, $sformatf("%b lasted %0d clocks, begun with bw %b", last_state, run_clocks, run_bw));
                if (run_clocks < 1 + run_bw) short_phases++;
                check(one_hot(state) && state == successor(last_state), $sformatf("%b does not follow %b", state, last_state));
                phases[run_bw]++;
            end
            run_started = 1;
            run_clocks = 1;
            run_bw = edge_bw;
        end else if (run_started) begin
            run_clocks++;
        end
        last_state = state;
    end

    task automatic next_edge;
        @(posedge clk);
        #(SETTLE);
    endtask

    // Released mid-cycle, the ring must hold s1 for the synchroniser's clocks and then move to s2.
    task automatic release_and_count(string what);
        int held;
        held = 0;
        rst_n = 1'b1;
        repeat (SYNC_CLOCKS + 3) begin
            next_edge;
            if (state != 6'b000001) break;
            held++;
        end
        check(held == SYNC_CLOCKS, $sformatf("%s: s1 held for %0d clocks after release, not %0d", what, held, SYNC_CLOCKS));
        check(state == 6'b000010, $sformatf("%s: the first move after release is not to s2", what));
    endtask

    task automatic wait_for_state(logic [6:1] wanted);
        repeat (14) begin
            if (state == wanted) return;
            next_edge;
        end
        check(0, $sformatf("state %b not reached", wanted));
    endtask

    // Deposit a value of the count register between edges, then take the next edge.
    // The RTL keeps a released variable's forced value until the next edge assigns it. In the gate netlist
    // the flops' outputs are held through the edge, so that the flops take their inputs from the deposited
    // value, and released once they have switched.
    task automatic deposit_and_step(logic [2:0] value, logic hold);
        @(negedge clk);
        tracking = 1'b0;
        #0.5;
        deposit = value;
        hold_deposit = hold;
        force dut.count_q = deposit;
        force dut.hold_q = hold_deposit;
        #0.1;
        check(dut.count_q === value && dut.hold_q === hold, $sformatf("count %b and hold %b not deposited", value, hold));
        if (non_neighbours(state)) non_neighbour_cycles++;
        check(!non_neighbours(state), $sformatf("count %b sets outputs that are not neighbours", value));
        check(one_hot(state) || !legal_count(value), $sformatf("legal count %b does not set one output", value));
        deposited_state = state;
`ifdef GATES
        @(posedge clk);
        #1.0;
        release dut.count_q;
        release dut.hold_q;
        #(SETTLE - 1.0);
`else
        release dut.count_q;
        release dut.hold_q;
        next_edge;
`endif
    endtask

    // Reset at power-up and rotation in the 2 MHz channel, then in the 1 MHz channel
    task automatic run_rotation;
        logic [6:1] previous;
        #0.5;
        rst_n = 1'b0;
        repeat (3) next_edge;
        check(state == 6'b000001, "s1 not set while reset is held at power-up");
        @(negedge clk);
        #0.7;
        release_and_count("power-up reset");
        for (int channel = 0; channel < 2; channel++) begin
            int first_phase;
            @(negedge clk);
            bw = channel;
            tracking = 1'b1;
            first_phase = phases[channel];
            for (int clock = 0; clock < ROTATION_CLOCKS; clock++) begin
                previous = state;
                next_edge;
                if (state == 6'b000001 && previous != state) rotations++;
            end
            check(phases[channel] - first_phase >= ROTATION_CLOCKS / (1 + channel) - 2,
                  $sformatf("%0d phases in %0d clocks with bw %0d", phases[channel] - first_phase, ROTATION_CLOCKS, channel));
        end
        @(negedge clk);
        tracking = 1'b0;
    endtask

    // A change of bw in every clock of every state, each way. The state in which bw changes keeps its
    // length and the next state takes the new one.
    task automatic run_bw_changes;
        for (int from = 0; from < 2; from++) begin
            for (int place = 1; place <= 6; place++) begin
                for (int clock = 0; clock <= from; clock++) begin
                    logic [6:1] wanted;
                    logic [6:1] previous;
                    int remaining;
                    int next_length;
                    wanted = 6'b1 << (place - 1);
                    @(negedge clk);
                    bw = from;
                    tracking = 1'b1;
                    // A whole state with bw steady, then the first clock of the wanted state
                    wait_for_state(successor(successor(wanted)));
                    previous = state;
                    repeat (14) begin
                        next_edge;
                        if (state == wanted && previous != wanted) break;
                        previous = state;
                    end
                    check(state == wanted && previous != wanted, $sformatf("state %b not entered", wanted));
                    repeat (clock) next_edge;
                    @(negedge clk);
                    #0.4;
                    bw = !from;
                    bw_changes++;
                    remaining = 0;
                    do begin
                        next_edge;
                        remaining++;
                    end while (state == wanted && remaining < 4);
                    check(remaining == 1 + from - clock, $sformatf("bw %0d to %0d in clock %0d of %b: it moved after %0d more clocks, not %0d",
                                                                  from, !from, clock + 1, wanted, remaining, 1 + from - clock));
                    check(state == successor(wanted), $sformatf("%b followed %b after a change of bw", state, wanted));
                    wanted = state;
                    next_length = 0;
                    do begin
                        next_edge;
                        next_length++;
                    end while (state == wanted && next_length < 4);
                    check(next_length == 2 - from, $sformatf("bw %0d to %0d: the state after the change lasted %0d clocks, not %0d",
                                                            from, !from, next_length, 2 - from));
                end
            end
        end
        @(negedge clk);
        tracking = 1'b0;
    endtask

    // Asserted with the clock stopped, reset must set s1 from each state with no edge.
    task automatic run_asynchronous_reset(logic channel);
        bw = channel;
        for (int place = 1; place <= 6; place++) begin
            logic [6:1] wanted;
            wanted = 6'b1 << (place - 1);
            wait_for_state(wanted);
            clock_on = 1'b0;
            #(2 * PERIOD);
            check(state == wanted, $sformatf("s%0d lost while the clock is stopped", place));
            rst_n = 1'b0;
            #2.0;
            check(state == 6'b000001, $sformatf("reset from s%0d did not set s1 without a clock", place));
            #(2 * PERIOD);
            check(state == 6'b000001, $sformatf("s1 not held in reset from s%0d", place));
            clock_on = 1'b1;
            repeat (4) begin
                next_edge;
                check(state == 6'b000001, $sformatf("s1 not held with the clock running in reset from s%0d", place));
            end
            @(negedge clk);
            #(0.4 * place);
            release_and_count($sformatf("bw %0d: release after reset from s%0d", channel, place));
        end
    endtask

    // Pulses shorter than a clock, between edges and across one
    task automatic run_short_reset(real offset, real width, logic [6:1] wanted, string what);
        wait_for_state(wanted);
        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        #(width / 2);
        check(state == 6'b000001, $sformatf("%s: s1 not set within the pulse", what));
        #(width / 2);
        release_and_count(what);
    endtask

    // Every value of the count and hold registers, in each channel, must reach a legal state within the
    // limit and then rotate in order. A legal count must step to its successor at the first edge that the
    // hold flop lets through.
    task automatic run_register_values;
        for (int channel = 0; channel < 2; channel++) begin
            legal_outputs = 6'b0;
            bw = channel;
            for (int hold = 0; hold < 2; hold++) begin
                for (int code = 0; code < 8; code++) begin
                    logic [2:0] value;
                    int clocks;
                    int limit;
                    value = code[2:0];
                    limit = RECOVERY_LIMIT + hold;
                    register_values++;
                    if (!legal_count(value)) illegal_values++;
                    deposit_and_step(value, hold);
                    clocks = 1;
                    if (legal_count(value)) begin
                        legal_outputs |= deposited_state;
                        if (hold) begin
                            check(state == deposited_state, $sformatf("legal count %b moved with the hold flop high", value));
                            next_edge;
                            clocks++;
                        end
                        check(state == successor(deposited_state), $sformatf("legal count %b, hold %0d, did not step to its successor", value, hold));
                    end
                    // An illegal count may set one output alone, so legality is read from the register itself.
                    while (!(one_hot(state) && legal_count(dut.count_q)) && clocks < limit + 1) begin
                        next_edge;
                        clocks++;
                    end
                    check(one_hot(state) && legal_count(dut.count_q) && clocks <= limit,
                          $sformatf("bw %0d: from count %b, hold %0d, no legal state within %0d clocks", channel, value, hold, limit));
                    if (clocks > recovery_worst) recovery_worst = clocks;
                    // Tracked from the next move on, so the phase cut short by the deposit is not judged
                    @(negedge clk);
                    tracking = 1'b1;
                    repeat (ORDER_CLOCKS * (1 + channel)) next_edge;
                end
            end
            check(legal_outputs == 6'b111111, $sformatf("bw %0d: the six legal counts set outputs %b, not each output once", channel, legal_outputs));
        end
        tracking = 1'b0;
        check(register_values == 32 && illegal_values == 8, $sformatf("%0d register values and %0d illegal ones visited, not 32 and 8", register_values, illegal_values));
    endtask

    initial begin
        run_rotation;
        run_bw_changes;
        for (int channel = 0; channel < 2; channel++) begin
            run_asynchronous_reset(channel);
            run_short_reset(0.5, 1.5, 6'b000100, "1.5 ns pulse between edges");
            run_short_reset(0.5, 4.0, 6'b100000, "4 ns pulse between edges");
            run_short_reset(4.0, 2.0, 6'b010000, "2 ns pulse across an edge");
        end
        run_register_values;

        $display("rotations = %0d", rotations);
        $display("register_values = %0d", register_values);
        $display("illegal_values = %0d", illegal_values);
        $display("watched_clocks = %0d", watched_clocks);
        $display("non_neighbour_cycles = %0d", non_neighbour_cycles);
        $display("recovery_worst_clocks = %0d", recovery_worst);
        $display("bw_changes = %0d", bw_changes);
        $display("phases_2mhz = %0d", phases[0]);
        $display("phases_1mhz = %0d", phases[1]);
        $display("short_phases = %0d", short_phases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// Self-checking testbench of the phase sequencer, for the RTL or the synthesised gate netlist (GATES)
`timescale 1ns / 1ps

module flarix_seq_bench;

    localparam real PERIOD = 5.0;
    // Sample point after each rising edge, past the kit models' unit delays and before the falling edge
    localparam real SETTLE = 1.5;
    localparam int ROTATION_CLOCKS = 1000;
    // Clocks from a deposited register value to a legal state
    localparam int RECOVERY_LIMIT = 1;
    localparam int ORDER_CLOCKS = 12;
    localparam int SYNC_CLOCKS = 2;
    localparam int WATCHDOG_CLOCKS = 20000;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n = 1'bx;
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
    logic [2:0] deposit = 3'b0;
    logic [6:1] deposited_state;
    logic [6:1] legal_outputs = 6'b0;

    flarix_seq dut (.clk(clk), .rst_n(rst_n), .s1(s1), .s2(s2), .s3(s3), .s4(s4), .s5(s5), .s6(s6));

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
    always @(posedge clk) begin
        #(SETTLE);
        if (rst_n !== 1'bx) watched_clocks++;
        if (rst_n !== 1'bx && non_neighbours(state)) begin
            non_neighbour_cycles++;
            check(0, "outputs that are not neighbours");
        end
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
        repeat (8) begin
            if (state == wanted) return;
            next_edge;
        end
        check(0, $sformatf("state %b not reached", wanted));
    endtask

    // Deposit a value of the count register between edges, then take the next edge.
    // The RTL keeps a released variable's forced value until the next edge assigns it. In the gate netlist
    // the flops' outputs are held through the edge, so that the flops take their inputs from the deposited
    // value, and released once they have switched.
    task automatic deposit_and_step(logic [2:0] value);
        @(negedge clk);
        #0.5;
        deposit = value;
        force dut.count_q = deposit;
        #0.1;
        check(dut.count_q === value, $sformatf("count %b not deposited", value));
        if (non_neighbours(state)) non_neighbour_cycles++;
        check(!non_neighbours(state), $sformatf("count %b sets outputs that are not neighbours", value));
        check(one_hot(state) || !legal_count(value), $sformatf("legal count %b does not set one output", value));
        deposited_state = state;
`ifdef GATES
        @(posedge clk);
        #1.0;
        release dut.count_q;
        #(SETTLE - 1.0);
`else
        release dut.count_q;
        next_edge;
`endif
    endtask

    // Reset at power-up and rotation
    task automatic run_rotation;
        logic [6:1] previous;
        #0.5;
        rst_n = 1'b0;
        repeat (3) next_edge;
        check(state == 6'b000001, "s1 not set while reset is held at power-up");
        @(negedge clk);
        #0.7;
        release_and_count("power-up reset");
        for (int clock = 0; clock < ROTATION_CLOCKS; clock++) begin
            previous = state;
            next_edge;
            check(one_hot(state) && state == successor(previous), $sformatf("rotation clock %0d: %b does not follow %b", clock, state, previous));
            if (state == 6'b000001) rotations++;
        end
    endtask

    // Asserted with the clock stopped, reset must set s1 from each state with no edge.
    task automatic run_asynchronous_reset;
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
            release_and_count($sformatf("release after reset from s%0d", place));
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

    // Every value of the count register must reach a legal state within the limit and then rotate in order.
    // A legal value must step to its successor at once.
    task automatic run_register_values;
        logic [6:1] previous;
        for (int code = 0; code < 8; code++) begin
            logic [2:0] value;
            int clocks;
            value = code[2:0];
            register_values++;
            if (!legal_count(value)) illegal_values++;
            deposit_and_step(value);
            clocks = 1;
            if (legal_count(value)) begin
                legal_outputs |= deposited_state;
                check(state == successor(deposited_state), $sformatf("legal count %b did not step to its successor", value));
            end
            // An illegal count may set one output alone, so legality is read from the register itself.
            while (!(one_hot(state) && legal_count(dut.count_q)) && clocks < RECOVERY_LIMIT + 1) begin
                next_edge;
                clocks++;
            end
            check(one_hot(state) && legal_count(dut.count_q) && clocks <= RECOVERY_LIMIT, $sformatf("from count %b no legal state within %0d clocks", value, RECOVERY_LIMIT));
            if (clocks > recovery_worst) recovery_worst = clocks;
            for (int clock = 0; clock < ORDER_CLOCKS; clock++) begin
                previous = state;
                next_edge;
                check(one_hot(state) && state == successor(previous), $sformatf("after count %b: %b does not follow %b", value, state, previous));
            end
        end
        check(legal_outputs == 6'b111111, $sformatf("the six legal counts set outputs %b, not each output once", legal_outputs));
        check(register_values == 8 && illegal_values == 2, $sformatf("%0d register values and %0d illegal ones visited, not 8 and 2", register_values, illegal_values));
    endtask

    initial begin
        run_rotation;
        run_asynchronous_reset;
        run_short_reset(0.5, 1.5, 6'b000100, "1.5 ns pulse between edges");
        run_short_reset(0.5, 4.0, 6'b100000, "4 ns pulse between edges");
        run_short_reset(4.0, 2.0, 6'b010000, "2 ns pulse across an edge");
        run_register_values;

        $display("rotations = %0d", rotations);
        $display("register_values = %0d", register_values);
        $display("illegal_values = %0d", illegal_values);
        $display("watched_clocks = %0d", watched_clocks);
        $display("non_neighbour_cycles = %0d", non_neighbour_cycles);
        $display("recovery_worst_clocks = %0d", recovery_worst);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

module maeref_ctrl_tb;

    localparam real CLOCK_NS = 100.0;
    localparam int READY_CYCLES = 500;
    localparam real STEP_MIN_V = 2.0e-3;
    localparam real STEP_MAX_V = 6.0e-3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en;
    logic [3:0] trim_in;
    logic trim_load;

    logic en_q;
    logic [3:0] trim_q;
    logic ready;
    real vref;

    int failures = 0;
    int reset_unknowns = 0;

    maeref_ctrl #(.READY_CYCLES(READY_CYCLES)) ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .trim_in(trim_in),
        .trim_load(trim_load),
        .en_q(en_q),
        .trim_q(trim_q),
        .ready(ready)
    );

    maeref_model reference (
        .vdda(3.3),
        .temp_c(27.0),
        .en(en_q),
        .trim(trim_q),
        .vref(vref)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t: %s", $time, message);
    endtask

    // inputs change a quarter period after the rising edge, as from logic on the same clock
    task automatic drive(input logic next_en, input logic [3:0] next_trim, input logic next_load);
        @(posedge clk);
        #(CLOCK_NS / 4);
        en = next_en;
        trim_in = next_trim;
        trim_load = next_load;
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(CLOCK_NS / 4);
    endtask

    task automatic count_unknowns(input string when);
        logic [5:0] outputs;
        int bits;
        outputs = {en_q, trim_q, ready};
        bits = 0;
        for (int i = 0; i < 6; i++)
            if ($isunknown(outputs[i]))
                bits++;
        if (bits > 0) begin
            reset_unknowns += bits;
            $display("FAIL at %0t: %0d output bits unknown %s", $time, bits, when);
        end
    endtask

    task automatic check_off(input string when);
        if (en_q !== 1'b0 || ready !== 1'b0)
            fail($sformatf("en_q %b and ready %b %s, expected both low", en_q, ready, when));
        if (vref > 0.01)
            fail($sformatf("vref %.4f V %s with en_q low", vref, when));
    endtask

    // en_q must rise one clock after en, and ready exactly READY_CYCLES clocks after en_q
    task automatic enable_and_wait(output real settled);
        int waited;
        real at_ready;
        drive(1'b1, trim_in, 1'b0);
        @(posedge clk);
        #1;
        if (en_q !== 1'b1)
            fail("en_q did not rise on the first clock after en");
        waited = 0;
        while (ready !== 1'b1 && waited < 2 * READY_CYCLES) begin
            @(posedge clk);
            #1;
            waited++;
        end
        if (waited != READY_CYCLES)
            fail($sformatf("ready rose %0d clocks after en_q, expected %0d", waited, READY_CYCLES));
        at_ready = vref;
        clocks(READY_CYCLES);
        settled = vref;
        if (settled < 1.1 || settled > 1.3)
            fail($sformatf("vref settled at %.4f V", settled));
        if (at_ready < 0.99 * settled || at_ready > 1.01 * settled)
            fail($sformatf("vref %.4f V when ready rose, not within 1%% of %.4f V", at_ready, settled));
        if (ready !== 1'b1)
            fail("ready fell while en stayed high");
    endtask

    function automatic logic [3:0] code_of_tap(input int tap);
        return 4'(tap) ^ 4'b1000;
    endfunction

    real settled;
    real previous;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        en = 1'bx;
        trim_in = 4'bx;
        trim_load = 1'bx;

        // reset with unknown inputs
        clocks(3);
        count_unknowns("during reset with unknown inputs");
        if (trim_q !== 4'b0000)
            fail($sformatf("trim_q %b during reset, expected 0000", trim_q));
        check_off("during reset");

        en = 1'b0;
        trim_in = 4'b0000;
        trim_load = 1'b0;
        drive(1'b0, 4'b0000, 1'b0);
        rst_n = 1'b1;
        clocks(5);
        count_unknowns("after reset");
        check_off("after reset");
        if (trim_q !== 4'b0000)
            fail($sformatf("trim_q %b after reset, expected 0000", trim_q));

        // enable at code 0000
        enable_and_wait(settled);

        // trim_in is ignored until trim_load
        drive(1'b1, 4'b0111, 1'b0);
        clocks(2);
        if (trim_q !== 4'b0000)
            fail($sformatf("trim_q %b took trim_in without trim_load", trim_q));

        // every code, from the lowest tap to the highest
        previous = 0.0;
        for (int tap = 0; tap < 16; tap++) begin
            drive(1'b1, code_of_tap(tap), 1'b1);
            drive(1'b1, code_of_tap(tap), 1'b0);
            if (trim_q !== code_of_tap(tap))
                fail($sformatf("trim_q %b after loading %b", trim_q, code_of_tap(tap)));
            clocks(500);
            if (tap > 0 && (vref - previous < STEP_MIN_V || vref - previous > STEP_MAX_V))
                fail($sformatf("code %b moved vref by %.3f mV", code_of_tap(tap), (vref - previous) * 1.0e3));
            if (ready !== 1'b1)
                fail("ready fell on a trim change");
            previous = vref;
        end

        // en falling takes en_q and ready down on the same edge
        drive(1'b0, 4'b0111, 1'b0);
        @(posedge clk);
        #1;
        if (en_q !== 1'b0)
            fail("en_q did not fall on the first clock after en");
        if (ready !== 1'b0)
            fail("ready did not fall with en_q");
        clocks(10);
        check_off("after en fell");
        if (trim_q !== 4'b0111)
            fail($sformatf("trim_q %b after en fell, expected to keep 0111", trim_q));

        // a second enable waits the full count again
        enable_and_wait(settled);

        // reset while running
        rst_n = 1'b0;
        #1;
        check_off("in a reset while running");
        if (trim_q !== 4'b0000)
            fail($sformatf("trim_q %b in a reset while running", trim_q));

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule

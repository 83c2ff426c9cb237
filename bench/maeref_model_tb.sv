`timescale 1ns / 1ps

module maeref_model_tb;

    localparam real SETTLE_NS = 100000.0;

    real vdda = 0.0;
    real temp_c = 27.0;
    logic en = 1'b0;
    logic [3:0] trim = 4'b0000;
    real vref;

    real supply;
    real temperature;

    maeref_model reference (
        .vdda(vdda),
        .temp_c(temp_c),
        .en(en),
        .trim(trim),
        .vref(vref)
    );

    task automatic print_codes(input int celsius);
        for (int code = 0; code < 16; code++) begin
            temp_c = celsius;
            trim = 4'(code);
            #1;
            $display("vref %0d %b %.9f", celsius, trim, vref);
        end
    endtask

    initial begin
        if (!$value$plusargs("vdda=%f", supply))
            supply = 3.3;
        if (!$value$plusargs("temp=%f", temperature))
            temperature = 27.0;

        // every code over temperature at the given supply, and at the trim temperature
        if (!$test$plusargs("supply_sweep")) begin
            vdda = supply;
            en = 1'b1;
            #(SETTLE_NS);
            for (int celsius = -40; celsius <= 125; celsius += 5)
                print_codes(celsius);
            print_codes(27);
        end

        // code 0000 against a slow supply ramp, each point held past the start-up time
        else begin
            temp_c = temperature;
            en = 1'b1;
            for (int millivolts = 0; millivolts <= 3600; millivolts += 10) begin
                vdda = millivolts / 1000.0;
                #(SETTLE_NS);
                $display("supply %.3f %.9f", vdda, vref);
            end
        end

        $display("done");
        $finish;
    end

endmodule

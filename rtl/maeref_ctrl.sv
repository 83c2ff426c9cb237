module maeref_ctrl #(
    // 50 us at 10 MHz, the start-up limit, above the slowest start-up after en
    parameter int READY_CYCLES = 500
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] trim_in,
    input  logic       trim_load,
    output logic       en_q,
    output logic [3:0] trim_q,
    output logic       ready
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES + 1);

    logic [COUNT_BITS-1:0] count;

    // en, trim_in and trim_load come from logic on clk, so they are not synchronised here

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_q   <= 1'b0;
            trim_q <= 4'b0000;
            count  <= '0;
            ready  <= 1'b0;
        end else begin
            en_q <= en;

            if (trim_load)
                trim_q <= trim_in;

            // ready falls on the same edge as en_q
            if (!en) begin
                count <= '0;
                ready <= 1'b0;
            end else if (en_q && !ready) begin
                count <= count + 1'b1;
                if (count == COUNT_BITS'(READY_CYCLES - 1))
                    ready <= 1'b1;
            end
        end
    end

endmodule

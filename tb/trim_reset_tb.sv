// ============================================================================
// trim_reset_tb.sv - unknown output bits of the trim search after reset
// ============================================================================

`timescale 1us / 1ns

module trim_reset_tb;

    localparam real PERIOD = 10.0;

    `include "trim_search_dut.svh"

    int          total = 0;
    logic [5:0]  seen;        // output bits seen X or Z in this case

    function automatic logic [5:0] unknown_bits(input logic [5:0] word);
        logic [5:0] u;
        for (int i = 0; i < 6; i++) u[i] = (word[i] === 1'bx) || (word[i] === 1'bz);
        return u;
    endfunction

    task automatic look();
        seen |= unknown_bits({done, code});
    endtask

    // reads after each of the next n edges, rising and falling
    task automatic look_edges(input int n);
        repeat (n) begin
            @(posedge clk); #1; look();
            @(negedge clk); #1; look();
        end
    endtask

    task automatic close_case(input string name);
        int n;
        n = $countones(seen);
        if (n != 0) $display("FAIL: %s: unknown output bits %b of {done, code}", name, seen);
        else        $display("ok: %s", name);
        total += n;
    endtask

    initial begin
        // defined: reset from power-up, the first edge passes in reset
        seen  = '0;
        rst_n = 1'b0;
        start = 1'b0;
        cmp   = 1'b0;
        @(posedge clk); #1;
        look_edges(3);
        close_case("defined inputs, clock running");

        // undriven X inputs
        seen  = '0;
        rst_n = 1'b1;
        @(negedge clk);
        rst_n = 1'b0;
        start = 1'bx;
        cmp   = 1'bx;
        #1; look();
        look_edges(3);
        close_case("start and cmp at X");

        // undriven Z inputs
        seen  = '0;
        start = 1'bz;
        cmp   = 1'bz;
        look_edges(3);
        close_case("start and cmp at Z");

        // mid-search, reset between edges
        seen  = '0;
        start = 1'b0;
        cmp   = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (2) @(negedge clk);
        cmp = 1'bx;
        #2;
        rst_n = 1'b0;
        #1; look();
        look_edges(3);
        close_case("reset during a search, cmp at X");

        // released, idle, cmp undriven
        seen  = '0;
        @(negedge clk);
        rst_n = 1'b1;
        start = 1'b0;
        cmp   = 1'bx;
        #1; look();
        look_edges(4);
        close_case("released and idle, cmp at X");

        $display("reset_unknown_bits = %0d", total);
        $finish;
    end

endmodule

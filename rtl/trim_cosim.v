// ============================================================================
// trim_cosim.v - trim search with one input and one output vector
// ============================================================================

module trim_cosim (
    input  wire [3:0] in_v,     // {clk, rst_n, start, cmp}
    output wire [5:0] out_v     // {done, code[4:0]}
);

    trim_search search (
        .clk   (in_v[3]),
        .rst_n (in_v[2]),
        .start (in_v[1]),
        .cmp   (in_v[0]),
        .code  (out_v[4:0]),
        .done  (out_v[5])
    );

endmodule

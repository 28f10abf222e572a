module correction #(
    parameter int LATENCY = 4
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [2:0] level,
    input  logic [7:0] back_end,
    output logic [2:0] code,
    output logic [9:0] dout
);

    logic [2:0] delayed [LATENCY];

    // level delay line, its first stage is the code output
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            for (int i = 0; i < LATENCY; i++)
                delayed[i] <= 3'd0;
        else begin
            delayed[0] <= level;
            for (int i = 1; i < LATENCY; i++)
                delayed[i] <= delayed[i - 1];
        end

    assign code = delayed[0];

    // the two words overlap by one bit, so they are added
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            dout <= 10'd0;
        else
            dout <= {delayed[LATENCY - 1], 7'd0} + {2'd0, back_end};

endmodule

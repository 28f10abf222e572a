module lonmdac_logic #(
    parameter int LATENCY = 4
) (
    input  logic       clock,
    // clears every register at once, and must be released away from the rising clock edge
    input  logic       reset_n,
    input  logic [5:0] d,
    input  logic [7:0] back_end,
    input  logic       test_mode,
    input  logic [2:0] force_code,
    output logic       test,
    // force is a keyword, so the stage's force[5:0] pins are driven from forced
    output logic [5:0] forced,
    output logic [2:0] code,
    output logic [9:0] dout
);

    if (LATENCY < 1) begin : latency_check
        $error("LATENCY must be at least one clock");
    end

    logic [2:0] level;
    logic [5:0] decoded;

    encoder encoder (
        .thermometer(d),
        .level(level)
    );

    force_decoder force_decoder (
        .enable(test_mode),
        .level(force_code),
        .thermometer(decoded)
    );

    correction #(.LATENCY(LATENCY)) correction (
        .clock(clock),
        .reset_n(reset_n),
        .level(level),
        .back_end(back_end),
        .code(code),
        .dout(dout)
    );

    // test request
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            test <= 1'b0;
            forced <= 6'd0;
        end else begin
            test <= test_mode;
            forced <= decoded;
        end

endmodule

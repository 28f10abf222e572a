module force_decoder (
    input  logic       enable,
    input  logic [2:0] level,
    output logic [5:0] thermometer
);

    // level 7 has no seventh unit and saturates at all six ones
    always_comb
        for (int i = 0; i < 6; i++)
            thermometer[i] = enable && level > 3'(i);

endmodule

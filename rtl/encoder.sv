module encoder (
    input  logic [5:0] thermometer,
    output logic [2:0] level
);

    // every comparator drives its own dac unit, so the residue follows the number of ones even
    // with a bubble (110100 is level 3); the ones are counted, not the top one located
    always_comb begin
        level = 3'd0;
        for (int i = 0; i < 6; i++)
            level = level + {2'b00, thermometer[i]};
    end

endmodule

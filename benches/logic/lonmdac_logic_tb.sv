`timescale 1ns / 1ps

module lonmdac_logic_tb;

    localparam real PERIOD = 200.0;
    localparam int UNKNOWN_CLOCKS = 3;
    localparam int RESET_CLOCKS = 2;
    localparam int RANDOM_CLOCKS = 40;
    localparam int REPORTED = 20;

    logic       clock = 1'b0;
    logic       reset_n;
    logic [5:0] d;
    logic [7:0] back_end;
    logic       test_mode;
    logic [2:0] force_code;
    logic       test;
    logic [5:0] forced;
    logic [2:0] code;
    logic [9:0] dout;

    int failures = 0;
    int unknowns = 0;
    int seed = 1;

    lonmdac_logic dut (
        .clock(clock),
        .reset_n(reset_n),
        .d(d),
        .back_end(back_end),
        .test_mode(test_mode),
        .force_code(force_code),
        .test(test),
        .forced(forced),
        .code(code),
        .dout(dout)
    );

    always #(PERIOD / 2) clock = ~clock;

    // inputs change at the falling edge, outputs are read a quarter period after the rising edge
    task automatic step(input logic reset_level, input logic [5:0] decisions, input logic [7:0] word,
                        input logic mode, input logic [2:0] level);
        logic [19:0] outputs;
        @(negedge clock);
        reset_n = reset_level;
        d = decisions;
        back_end = word;
        test_mode = mode;
        force_code = level;
        @(posedge clock);
        #(PERIOD / 4);
        outputs = {test, forced, code, dout};
        for (int i = 0; i < 20; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknowns++;
    endtask

    task automatic compare(input int line, input string name, input int expected, input logic [9:0] actual);
        if (expected >= 0 && actual !== 10'(expected)) begin
            failures++;
            if (failures <= REPORTED)
                $display("line %0d: %s is %0d, expected %0d", line, name, actual, expected);
        end
    endtask

    initial begin
        string path;
        int file;
        int count;
        int latency;
        int fields;
        int read;
        int values [10];

        if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("vectors=%d", count)
                || !$value$plusargs("latency=%d", latency))
            $fatal(1, "stimulus, vectors and latency must be given");
        if (latency != dut.LATENCY)
            $fatal(1, "vectors are for a latency of %0d, the logic has %0d", latency, dut.LATENCY);
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        // reset with unknown inputs, then random ones
        reset_n = 1'b0;
        repeat (UNKNOWN_CLOCKS)
            step(1'b0, 'x, 'x, 1'bx, 'x);
        repeat (RESET_CLOCKS)
            step(1'b0, $random(seed), $random(seed), $random(seed), $random(seed));
        repeat (RANDOM_CLOCKS)
            step(1'b1, $random(seed), $random(seed), $random(seed), $random(seed));

        // vectors
        read = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d\n", values[0], values[1], values[2], values[3],
                             values[4], values[5], values[6], values[7], values[8], values[9]);
            if (fields == 0 || fields == -1)
                break;
            if (fields != 10)
                $fatal(1, "stimulus line %0d has %0d fields", read + 1, fields);
            read++;
            step(values[1][0], values[2][5:0], values[3][7:0], values[4][0], values[5][2:0]);
            compare(values[0], "code", values[6], code);
            compare(values[0], "dout", values[7], dout);
            compare(values[0], "test", values[8], test);
            compare(values[0], "force", values[9], forced);
        end
        $fclose(file);
        if (read != count)
            $fatal(1, "read %0d vectors of %0d", read, count);

        $display("checked %0d vectors", read);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule

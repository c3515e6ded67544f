`timescale 1ns / 1ps

module mahsigma_tb;

    logic clk = 1'b0;
    logic reset = 1'b1;
    real u = 0.0;
    logic dout;
    real x1;
    real x2;

    real dc = 0.0;
    real amplitude = 0.0;
    real frequency = 0.0;
    real fs = 1e6;
    integer clocks = -1;
    real step_dc = 0.0;
    integer step_clock = -1;
    real magnitude [1:2];
    real peak [1:2] = '{0.0, 0.0};

    mahsigma_model dut (
        .clk(clk),
        .reset(reset),
        .u(u),
        .dout(dout),
        .x1(x1),
        .x2(x2)
    );

    always #500 clk = ~clk;

    // lines of "name value", skipping blank lines and lines that start with #
    task automatic read_parameters(input string path);
        integer file;
        integer line_number;
        integer count;
        string line;
        string name;
        string rest;
        real value;
        bit known;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "mahsigma_tb: parameter file %s cannot be read", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number = line_number + 1;
            count = $sscanf(line, "%s %g %s", name, value, rest);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "mahsigma_tb: %s line %0d is not a name and a number", path, line_number);

            if (name == "dc") dc = value;
            else if (name == "amplitude") amplitude = value;
            else if (name == "frequency") frequency = value;
            else if (name == "fs") fs = value;
            else if (name == "clocks") clocks = $rtoi(value);
            else if (name == "step_dc") step_dc = value;
            else if (name == "step_clock") step_clock = $rtoi(value);
            else begin
                dut.set_parameter(name, value, known);
                if (!known)
                    $fatal(1, "mahsigma_tb: %s line %0d names unknown parameter %s", path, line_number, name);
            end
        end
        $fclose(file);

        if (clocks <= 0)
            $fatal(1, "mahsigma_tb: %s sets no positive clocks", path);
        if (fs <= 0.0)
            $fatal(1, "mahsigma_tb: %s sets fs to %g", path, fs);
    endtask

    initial begin
        string params_path;
        string bits_path;
        integer bits;
        bit bits_only;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "mahsigma_tb: no +params=FILE");
        if (!$value$plusargs("bits=%s", bits_path))
            $fatal(1, "mahsigma_tb: no +bits=FILE");
        // the decisions alone, for runs that need no states
        bits_only = $test$plusargs("bits_only");
        read_parameters(params_path);

        bits = $fopen(bits_path, "w");
        if (bits == 0)
            $fatal(1, "mahsigma_tb: bits file %s cannot be written", bits_path);

        // two clocks in reset, released on a fall of clk
        repeat (2) @(posedge clk);
        @(negedge clk);
        reset = 1'b0;

        // u changes after each rise, so clock n takes u[n]
        for (integer n = 0; n < clocks; n = n + 1) begin
            u = (step_clock >= 0 && n >= step_clock ? step_dc : dc)
                + amplitude * $sin(6.283185307179586 * frequency * n / fs);
            @(posedge clk);
            #1;
            if (bits_only)
                $fdisplay(bits, "%0d %0d", n, dout ? 1 : -1);
            else
                $fdisplay(bits, "%0d %0d %.17g %.17g", n, dout ? 1 : -1, x1, x2);
            magnitude[1] = x1 >= 0.0 ? x1 : -x1;
            magnitude[2] = x2 >= 0.0 ? x2 : -x2;
            if (magnitude[1] > peak[1])
                peak[1] = magnitude[1];
            if (magnitude[2] > peak[2])
                peak[2] = magnitude[2];
        end

        $fclose(bits);

        // the driver takes this line as the mark of a complete run
        $display("mahsigma_tb: %0d clocks, x1_peak %.17g, x2_peak %.17g", clocks, peak[1], peak[2]);
        $finish(0);
    end

endmodule

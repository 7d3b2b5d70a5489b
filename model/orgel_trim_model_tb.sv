// Drives the model with a tone or a piecewise-linear input and writes its samples.
`timescale 1ns/1ps

module orgel_trim_model_tb;

    localparam real PI = 3.14159265358979323846;

    real        in_level;
    real        out_level;
    logic [4:0] code;
    logic       blank;
    logic       power_down;

    orgel_trim_model model (.IN(in_level), .CODE(code), .BLANK(blank), .PD(power_down), .OUT(out_level));

    // STIMULUS
    string  shape;        // tone or pwl
    string  samples;      // output file
    string  pwl_path;     // time and level pairs, one a line
    string  modes_path;   // time, BLANK and PD (0, 1 or x), one change a line
    real    centre;       // V
    real    amplitude;    // V peak at IN
    real    frequency;    // Hz
    real    stop;         // s
    longint step_ps;      // the model's timestep
    longint sample_ps;    // between written samples, a whole number of steps
    int     code_value;

    real pwl_time [$];
    real pwl_level [$];

    real  mode_time [$];
    logic mode_blank [$];
    logic mode_down [$];

    function automatic logic mode_bit(string text, string path);
        if (text == "0") return 1'b0;
        if (text == "1") return 1'b1;
        if (text == "x") return 1'bx;
        $fatal(1, "orgel_trim_model_tb: %s: mode %s is not 0, 1 or x", path, text);
    endfunction

    task automatic read_modes(string path);
        int    file;
        int    count;
        string line;
        string blank_text;
        string down_text;
        string extra;
        real   time_point;
        file = $fopen(path, "r");
        if (file == 0) begin
            $fatal(1, "orgel_trim_model_tb: %s can't be read", path);
        end
        while ($fgets(line, file) > 0) begin
            extra = "";
            count = $sscanf(line, "%f %s %s %s", time_point, blank_text, down_text, extra);
            if (count == 3) begin
                if (mode_time.size() > 0 && time_point <= mode_time[$]) begin
                    $fatal(1, "orgel_trim_model_tb: %s: times must rise", path);
                end
                mode_time.push_back(time_point);
                mode_blank.push_back(mode_bit(blank_text, path));
                mode_down.push_back(mode_bit(down_text, path));
            end else if (count == 4) begin
                $fatal(1, "orgel_trim_model_tb: %s: %s follows the modes in line %s", path, extra, line);
            end else if (count > 0) begin
                $fatal(1, "orgel_trim_model_tb: %s: unreadable line %s", path, line);
            end
        end
        $fclose(file);
    endtask

    // the last change at or before t, both low before the first
    task automatic modes_at(real t);
        blank = 1'b0;
        power_down = 1'b0;
        foreach (mode_time[i]) begin
            if (mode_time[i] <= t) begin
                blank = mode_blank[i];
                power_down = mode_down[i];
            end
        end
    endtask

    task automatic read_pwl(string path);
        int    file;
        int    count;
        string line;
        real   time_point;
        real   level_point;
        file = $fopen(path, "r");
        if (file == 0) begin
            $fatal(1, "orgel_trim_model_tb: %s can't be read", path);
        end
        while ($fgets(line, file) > 0) begin
            count = $sscanf(line, "%f %f", time_point, level_point);
            if (count == 2) begin
                if (pwl_time.size() > 0 && time_point <= pwl_time[$]) begin
                    $fatal(1, "orgel_trim_model_tb: %s: times must rise", path);
                end
                pwl_time.push_back(time_point);
                pwl_level.push_back(level_point);
            end else if (count > 0) begin
                $fatal(1, "orgel_trim_model_tb: %s: unreadable line %s", path, line);
            end
        end
        $fclose(file);
        if (pwl_time.size() < 2) begin
            $fatal(1, "orgel_trim_model_tb: %s holds fewer than two points", path);
        end
    endtask

    function automatic real pwl_at(real t);
        if (t <= pwl_time[0]) begin
            return pwl_level[0];
        end
        for (int i = 1; i < pwl_time.size(); i++) begin
            if (t <= pwl_time[i]) begin
                return pwl_level[i - 1] + (pwl_level[i] - pwl_level[i - 1])
                       * (t - pwl_time[i - 1]) / (pwl_time[i] - pwl_time[i - 1]);
            end
        end
        return pwl_level[pwl_level.size() - 1];
    endfunction

    function automatic real input_at(real t);
        if (shape == "tone") begin
            return centre + amplitude * $sin(2.0 * PI * frequency * t);
        end
        return pwl_at(t);
    endfunction

    // RUN
    // Each line holds one sample: its time, the input that the model's step read and
    // the output that it gave. The input moves half a step ahead of the model, so
    // neither side races the other.
    initial begin
        int     file;
        real    step;
        longint every;
        if (!$value$plusargs("shape=%s", shape) || !(shape == "tone" || shape == "pwl")) begin
            $fatal(1, "orgel_trim_model_tb: +shape=tone or +shape=pwl is needed");
        end
        if (!$value$plusargs("samples=%s", samples)) begin
            $fatal(1, "orgel_trim_model_tb: +samples=PATH is needed");
        end
        if (!$value$plusargs("step_ps=%d", step_ps) || step_ps < 1) begin
            $fatal(1, "orgel_trim_model_tb: +step_ps=N, the model's timestep in ps, is needed");
        end
        if (!$value$plusargs("sample_ps=%d", sample_ps)) begin
            sample_ps = step_ps;
        end
        if (sample_ps < step_ps || sample_ps % step_ps != 0) begin
            $fatal(1, "orgel_trim_model_tb: +sample_ps=%0d is not a whole number of %0d ps steps", sample_ps, step_ps);
        end
        if (!$value$plusargs("stop=%f", stop) || stop <= 0.0) begin
            $fatal(1, "orgel_trim_model_tb: +stop=SECONDS is needed");
        end
        if (!$value$plusargs("code=%d", code_value)) begin
            code_value = 16;
        end
        if (code_value < 0 || code_value > 31) begin
            $fatal(1, "orgel_trim_model_tb: +code=%0d lies outside 0 to 31", code_value);
        end
        if (!$value$plusargs("centre=%f", centre)) begin
            centre = 0.45;
        end
        if (shape == "tone") begin
            if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency)) begin
                $fatal(1, "orgel_trim_model_tb: a tone needs +amplitude=V and +frequency=HZ");
            end
        end else begin
            if (!$value$plusargs("pwl=%s", pwl_path)) begin
                $fatal(1, "orgel_trim_model_tb: +pwl=PATH is needed");
            end
            read_pwl(pwl_path);
        end

        if ($value$plusargs("modes=%s", modes_path)) begin
            read_modes(modes_path);
        end

        code = 5'(code_value);
        step = step_ps * 1.0e-12;
        every = sample_ps / step_ps;
        in_level = input_at(0.0);
        modes_at(0.0);
        file = $fopen(samples, "w");
        if (file == 0) begin
            $fatal(1, "orgel_trim_model_tb: %s can't be written", samples);
        end

        #(step_ps * 0.5ps);
        for (longint k = 0; k * step <= stop; k++) begin
            if (k % every == 0) begin
                $fwrite(file, "%.12e %.12e %.12e\n", k * step, in_level, out_level);
            end
            in_level = input_at((k + 1) * step);
            modes_at((k + 1) * step);
            #(step_ps * 1ps);
        end
        $fclose(file);
        $finish;
    end

endmodule

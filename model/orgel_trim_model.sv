// Real-number model of the orgel_trim amplifier and its offset trim.
`timescale 1ns/1ps

module orgel_trim_model (
    input  real        IN,     // V, the amplifier's input before C1
    input  logic [4:0] CODE,   // T4..T0
    output real        OUT     // V
);

    localparam real PI = 3.14159265358979323846;

    // PARAMETERS
    real vref;
    real gain;
    real bandwidth;
    real slew_rise;
    real slew_fall;
    real a2;
    real a3;
    real noise_density;
    real swing_low;
    real swing_high;
    real timestep;
    real offset [32];

    int  noise_on;
    int  seed;

    // STATE
    real         deviation;    // output's linear deviation from rest, V
    real         pole_share;   // share of the error that the pole closes in one step
    real         noise_sigma;  // input-referred noise of one step, V
    longint      step_ps;
    logic [63:0] random_state;

    // PARAMETER FILE
    localparam int NAMED = 11;
    localparam int COUNT = NAMED + 32;

    real value [COUNT];
    bit  given [COUNT];

    function automatic string name_of(int index);
        case (index)
            0:       return "vref";
            1:       return "gain";
            2:       return "bandwidth";
            3:       return "slew_rise";
            4:       return "slew_fall";
            5:       return "a2";
            6:       return "a3";
            7:       return "noise_density";
            8:       return "swing_low";
            9:       return "swing_high";
            10:      return "timestep";
            default: return $sformatf("offset_%0d", index - NAMED);
        endcase
    endfunction

    function automatic int index_of(string name);
        for (int index = 0; index < COUNT; index++) begin
            if (name_of(index) == name) begin
                return index;
            end
        end
        return -1;
    endfunction

    function automatic string strip_comment(string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#") begin
                return line.substr(0, i - 1);
            end
        end
        return line;
    endfunction

    // A number must fill its whole field, so "1.5V" or "0.4.1" is refused. NaN and
    // infinity are refused because they compare unequal to themselves or give NaN times zero.
    task automatic parse_number(input string text, output bit ok, output real number);
        string rest;
        int    count;
        number = 0.0;
        rest = "";
        count = $sscanf(text, "%f%s", number, rest);
        ok = count == 1 && rest == "" && number == number && number * 0.0 == 0.0;
    endtask

    task automatic read_parameters(string path);
        int    file;
        int    line_number;
        int    count;
        int    index;
        bit    ok;
        string line;
        string name;
        string text;
        string extra;
        real   number;

        file = $fopen(path, "r");
        if (file == 0) begin
            $fatal(1, "orgel_trim_model: parameter file %s can't be read", path);
        end
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            name = "";
            text = "";
            extra = "";
            count = $sscanf(strip_comment(line), "%s %s %s", name, text, extra);
            if (count <= 0 || name == "") begin
                continue;
            end
            if (count == 1) begin
                $fatal(1, "orgel_trim_model: %s line %0d: %s has no value", path, line_number, name);
            end
            if (count > 2) begin
                $fatal(1, "orgel_trim_model: %s line %0d: %s has more than one value (%s)", path, line_number,
                       name, extra);
            end
            index = index_of(name);
            if (index < 0) begin
                $fatal(1, "orgel_trim_model: %s line %0d: unknown parameter %s", path, line_number, name);
            end
            if (given[index]) begin
                $fatal(1, "orgel_trim_model: %s line %0d: %s is given twice", path, line_number, name);
            end
            parse_number(text, ok, number);
            if (!ok) begin
                $fatal(1, "orgel_trim_model: %s line %0d: %s = %s is not a number", path, line_number, name, text);
            end
            value[index] = number;
            given[index] = 1'b1;
        end
        $fclose(file);

        for (index = 0; index < COUNT; index++) begin
            if (!given[index]) begin
                $fatal(1, "orgel_trim_model: %s has no %s", path, name_of(index));
            end
        end
        vref          = value[0];
        gain          = value[1];
        bandwidth     = value[2];
        slew_rise     = value[3];
        slew_fall     = value[4];
        a2            = value[5];
        a3            = value[6];
        noise_density = value[7];
        swing_low     = value[8];
        swing_high    = value[9];
        timestep      = value[10];
        for (int code = 0; code < 32; code++) begin
            offset[code] = value[NAMED + code];
        end
    endtask

    // The step is scheduled in whole picoseconds, so a timestep off that grid would
    // make the pole and the slew run on a step other than the one they were fitted with.
    task automatic check_parameters(string path);
        if (gain >= 0.0) begin
            $fatal(1, "orgel_trim_model: %s: gain %g must be negative", path, gain);
        end
        if (bandwidth <= 0.0 || slew_rise <= 0.0 || slew_fall <= 0.0 || timestep <= 0.0) begin
            $fatal(1, "orgel_trim_model: %s: bandwidth, slew_rise, slew_fall and timestep must be positive", path);
        end
        if (noise_density < 0.0) begin
            $fatal(1, "orgel_trim_model: %s: noise_density %g is negative", path, noise_density);
        end
        if (!(swing_low < vref && vref < swing_high)) begin
            $fatal(1, "orgel_trim_model: %s: vref %g must lie between swing_low %g and swing_high %g",
                   path, vref, swing_low, swing_high);
        end
        step_ps = longint'($rtoi(timestep * 1.0e12 + 0.5));
        if (step_ps < 1 || (step_ps * 1.0e-12 - timestep) > 1.0e-6 * timestep
                || (timestep - step_ps * 1.0e-12) > 1.0e-6 * timestep) begin
            $fatal(1, "orgel_trim_model: %s: timestep %g s is not a whole number of picoseconds", path, timestep);
        end
        if (bandwidth * timestep > 0.05) begin
            $fatal(1, "orgel_trim_model: %s: timestep %g s is too coarse for a %g Hz pole", path, timestep, bandwidth);
        end
    endtask

    // NOISE
    // A 64-bit LCG (Knuth's MMIX constants) and Box-Muller keep the sequence the same
    // in every simulator for a given seed.
    function automatic real uniform();
        random_state = random_state * 64'd6364136223846793005 + 64'd1442695040888963407;
        return (real'(random_state[63:11]) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    // OUTPUT
    // A code with an unknown bit gives NaN, so that no level can be read from an unset register.
    function automatic real rest();
        if ($isunknown(CODE)) begin
            return $bitstoreal(64'h7ff8_0000_0000_0000);
        end
        return vref + offset[CODE];
    endfunction

    function automatic real level(real linear);
        real shaped;
        shaped = linear + a2 * linear * linear + a3 * linear * linear * linear;
        shaped = rest() + shaped;
        if (shaped > swing_high) begin
            return swing_high;
        end
        if (shaped < swing_low) begin
            return swing_low;
        end
        return shaped;
    endfunction

    // ONE STEP
    // The pole closes its share of the error, and the slew limit caps the change on each edge.
    task automatic advance();
        real target;
        real change;
        target = IN - vref;
        if (noise_on != 0) begin
            target = target + noise_sigma * gaussian();
        end
        target = gain * target;
        change = pole_share * (target - deviation);
        if (change > slew_rise * timestep) begin
            change = slew_rise * timestep;
        end
        if (change < -slew_fall * timestep) begin
            change = -slew_fall * timestep;
        end
        deviation = deviation + change;
        OUT = level(deviation);
    endtask

    // START AT REST
    // OUT takes its rest level in the same time step as the file is read, before the
    // first step, so the model never starts from 0 V and slews up.
    initial begin
        string path;
        if (!$value$plusargs("model=%s", path)) begin
            $fatal(1, "orgel_trim_model: +model=PATH is not given");
        end
        if (!$value$plusargs("noise=%d", noise_on)) begin
            noise_on = 1;
        end
        if (!$value$plusargs("seed=%d", seed)) begin
            seed = 1;
        end
        read_parameters(path);
        check_parameters(path);

        random_state = 64'h9e37_79b9_7f4a_7c15 ^ 64'(seed);
        void'(uniform());
        pole_share  = 1.0 - $exp(-2.0 * PI * bandwidth * timestep);
        noise_sigma = noise_density / $sqrt(2.0 * timestep);
        deviation   = 0.0;
        OUT         = level(deviation);

        forever begin
            #(step_ps * 1ps);
            advance();
        end
    end

endmodule

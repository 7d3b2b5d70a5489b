// Real-number model of the orgel_trim amplifier as its own loop, with its offset trim.
`timescale 1ns/1ps

module orgel_trim_model (
    input  real        IN,     // V, the amplifier's input before C1
    input  logic [4:0] CODE,   // T4..T0
    input  logic       BLANK,  // network held at rest, core follows VREF
    input  logic       PD,     // power-down, OUT not defined
    output real        OUT     // V
);

    localparam real PI = 3.14159265358979323846;
    localparam real WAKE_HOLD = 2.0e-6;   // s, BLANK held high after PD falls

    // PARAMETERS
    real vref;
    real c1;                   // F, IN to INN
    real c2;                   // F, OUT to INN
    real cin;                  // F, INN to ground, the core's input and wiring
    real r;                    // ohm, pseudo-resistor across C2
    real a0;                   // V/V, open-loop DC gain
    real p1;                   // Hz, first pole
    real p2;                   // Hz, second pole
    real slew_rise;            // V/s, first stage towards a rising OUT
    real slew_fall;
    real a2;                   // 1/V, output stage inside the loop
    real a3;                   // 1/V^2
    real noise_density;        // V/rtHz at the amplifier's input
    real swing_low;
    real swing_high;
    real timestep;
    real blank_shift;          // V, OUT in BLANK less the rest
    real release_step;         // V, OUT just after BLANK falls less the rest
    real offset [32];

    int  noise_on;
    int  seed;

    // STATE
    // Every voltage below is a deviation from the rest of the current code, so IN's
    // own DC level is held by C1 and the code moves the rest at once.
    real         charge;       // on INN, less c1 IN and c2 OUT
    real         summing;      // INN
    real         first;        // first stage, in volts at the output
    real         second;       // second stage
    real         output_level; // OUT after the output stage
    bit          started;
    bit          defined;      // the network has been reset since the last PD
    bit          blank_before;
    bit          down_before;
    real         woken_at;     // s, first step after PD fell

    real         total;        // c1 + c2 + cin
    real         first_share;  // share of its error that each pole closes in one step
    real         second_share;
    real         noise_sigma;  // input noise of one step, V
    longint      step_ps;
    logic [63:0] random_state;

    // PARAMETER FILE
    localparam int NAMED = 18;
    localparam int COUNT = NAMED + 32;

    real value [COUNT];
    bit  given [COUNT];

    function automatic string name_of(int index);
        case (index)
            0:       return "vref";
            1:       return "c1";
            2:       return "c2";
            3:       return "cin";
            4:       return "r";
            5:       return "a0";
            6:       return "p1";
            7:       return "p2";
            8:       return "slew_rise";
            9:       return "slew_fall";
            10:      return "a2";
            11:      return "a3";
            12:      return "noise_density";
            13:      return "swing_low";
            14:      return "swing_high";
            15:      return "timestep";
            16:      return "blank_shift";
            17:      return "release_step";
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
        c1            = value[1];
        c2            = value[2];
        cin           = value[3];
        r             = value[4];
        a0            = value[5];
        p1            = value[6];
        p2            = value[7];
        slew_rise     = value[8];
        slew_fall     = value[9];
        a2            = value[10];
        a3            = value[11];
        noise_density = value[12];
        swing_low     = value[13];
        swing_high    = value[14];
        timestep      = value[15];
        blank_shift   = value[16];
        release_step  = value[17];
        for (int code = 0; code < 32; code++) begin
            offset[code] = value[NAMED + code];
        end
    endtask

    // The step is scheduled in whole picoseconds, so a timestep off that grid would
    // make the loop run on a step other than the one it was fitted with. The loop is
    // stepped explicitly, so the step must stay short against the loop's crossover.
    task automatic check_parameters(string path);
        real crossover;
        if (c1 <= 0.0 || c2 <= 0.0 || cin < 0.0 || r <= 0.0) begin
            $fatal(1, "orgel_trim_model: %s: c1, c2 and r must be positive and cin not negative", path);
        end
        if (a0 <= 1.0 || p1 <= 0.0 || p2 <= p1) begin
            $fatal(1, "orgel_trim_model: %s: a0 must exceed 1 and the poles must rise (p1 %g, p2 %g)", path, p1, p2);
        end
        if (slew_rise <= 0.0 || slew_fall <= 0.0 || timestep <= 0.0) begin
            $fatal(1, "orgel_trim_model: %s: slew_rise, slew_fall and timestep must be positive", path);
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
        crossover = a0 * p1 * c2 / (c1 + c2 + cin);
        if (p2 * timestep > 0.05 || 2.0 * PI * crossover * timestep > 0.05) begin
            $fatal(1, "orgel_trim_model: %s: timestep %g s is too coarse for p2 %g Hz or a crossover of %g Hz",
                   path, timestep, p2, crossover);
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

    function automatic real not_a_number();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    // REST AND LIMITS
    // A code with an unknown bit gives NaN, so that no level can be read from an unset register.
    function automatic real rest();
        if ($isunknown(CODE)) begin
            return not_a_number();
        end
        return vref + offset[CODE];
    endfunction

    function automatic real limit(real level, real low, real high);
        if (level > high) begin
            return high;
        end
        if (level < low) begin
            return low;
        end
        return level;
    endfunction

    // The input pair's current saturates as tanh of its input, so the first stage
    // moves linearly for small steps and at the slew limit for large ones.
    function automatic real swing(real change);
        real most;
        most = (change > 0.0 ? slew_rise : slew_fall) * timestep;
        return most * $tanh(change / most);
    endfunction

    // MODES
    // BLANK closes SB1 and SB2, so C1 follows IN and OUT sits at its BLANK level. On
    // release the switches' charge shifts OUT by release_step, which the pseudo-resistor
    // removes with r c2. After PD, OUT stays undefined until BLANK is seen high WAKE_HOLD
    // after PD fell (within one step), as the wake sequence needs.
    task automatic blank_hold(real now);
        charge       = -c1 * IN - c2 * blank_shift;                                         // C1 on IN, C2 on OUT
        summing      = 0.0;
        first        = blank_shift;
        second       = blank_shift;
        output_level = blank_shift;
        started      = 1'b1;
        if (now - woken_at >= WAKE_HOLD - timestep) begin
            defined = 1'b1;
        end
    endtask

    task automatic blank_release();
        charge       = -c1 * IN - c2 * release_step;                                        // switch charge on INN
        first        = release_step;
        second       = release_step;
        output_level = release_step;
    endtask

    // ONE STEP
    // The first stage saturates at twice the output's swing about the rest, so OUT
    // clips on the output stage and the loop does not wind up while it does.
    task automatic advance();
        real level;
        real low;
        real high;
        real drive;
        real now;
        now = $realtime * 1.0e-9;
        if ($isunknown(BLANK) || $isunknown(PD) || PD) begin
            defined      = 1'b0;
            blank_before = 1'b0;
            down_before  = 1'b1;
            OUT          = not_a_number();
            return;
        end
        if (down_before) begin
            woken_at    = now;
            down_before = 1'b0;
        end
        if (blank_before && !BLANK) begin
            blank_release();
        end
        blank_before = BLANK;

        level = rest();
        low   = swing_low - level;
        high  = swing_high - level;
        if (BLANK) begin
            blank_hold(now);
            OUT = defined ? level + output_level : not_a_number();
            return;
        end
        if (!started) begin
            charge  = -c1 * IN;
            started = 1'b1;
        end

        summing      = (charge + c1 * IN + c2 * output_level) / total;                      // charge at INN
        drive        = a0 * ((noise_on != 0 ? noise_sigma * gaussian() : 0.0) - summing);   // input pair
        first        = limit(first + swing(first_share * (drive - first)),
                             2.0 * low, 2.0 * high);                                        // first pole and slew
        second       = second + second_share * (first - second);                            // second pole
        output_level = limit(second + a2 * second * second + a3 * second * second * second,
                             low, high);                                                    // output stage
        charge       = charge + timestep * (output_level - summing) / r;                    // pseudo-resistor

        OUT = defined ? level + output_level : not_a_number();
    endtask

    // START AT REST
    // OUT takes its rest level in the same time step as the file is read, and the
    // first step takes IN's level as the DC level that C1 holds.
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
        total        = c1 + c2 + cin;
        first_share  = 1.0 - $exp(-2.0 * PI * p1 * timestep);
        second_share = 1.0 - $exp(-2.0 * PI * p2 * timestep);
        noise_sigma  = noise_density / $sqrt(2.0 * timestep);
        started      = 1'b0;
        charge       = 0.0;
        summing      = 0.0;
        first        = 0.0;
        second       = 0.0;
        output_level = 0.0;
        defined      = 1'b1;
        blank_before = 1'b0;
        down_before  = 1'b0;
        woken_at     = -1.0;
        OUT          = rest();

        forever begin
            #(step_ps * 1ps);
            advance();
        end
    end

endmodule

`timescale 1ns/1ps

module logic_tb;

    localparam int  CODES     = 32;
    localparam real HALF      = 10.0;      // ns, SCLK at 50 MHz
    localparam real SETTLE    = 2000.0;    // ns, OUT after a code change
    localparam real WATCHDOG  = 1.0e6;     // ns
    localparam real POWER_DOWN = 20000.0;  // ns
    localparam real WAKE_HOLD = 2000.0;    // ns, BLANK after PD falls
    localparam real REST_INPUT = 0.45;     // V, IN held at the reference
    localparam logic [4:0] MIDSCALE = 5'b10000;

    logic       rst_n;                     // unknown until the power-up reset
    logic       sclk  = 1'b0;
    logic       sdi   = 1'b0;
    logic       sload = 1'b0;
    logic [4:0] code;
    logic       sdo;
    real        in_level = REST_INPUT;
    logic       blank = 1'b0;
    logic       power_down = 1'b0;
    real        out_level;

    logic [4:0] expected_code;             // drives the reference model
    real        expected_level;
    real        tolerance;
    int         failures = 0;
    int         checks = 0;
    logic [4:0] shifted;                   // expected content of the shift register
    real        level_of [CODES];          // OUT of each code in the sweep

    orgel_trim_ctrl dut (
        .RST_N (rst_n),
        .SCLK  (sclk),
        .SDI   (sdi),
        .SLOAD (sload),
        .CODE  (code),
        .SDO   (sdo)
    );

    orgel_trim_model model (
        .IN    (in_level),
        .CODE  (code),
        .BLANK (blank),
        .PD    (power_down),
        .OUT   (out_level)
    );

    // A second model takes the code that the register should hold, so OUT is judged
    // through the model's ports alone and never through its parameter file.
    orgel_trim_model reference (
        .IN    (in_level),
        .CODE  (expected_code),
        .BLANK (blank),
        .PD    (power_down),
        .OUT   (expected_level)
    );

    // CHECKS
    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    task automatic check_out(input string when);
        check(out_level >= expected_level - tolerance && out_level <= expected_level + tolerance,
              $sformatf("%s: OUT %.9f V, code %05b gives %.9f V", when, out_level, expected_code,
                        expected_level));
    endtask

    // A check of OUT names its code only if the model gives every code a level of its
    // own. A NaN level counts as close to every other.
    task automatic check_distinct();
        string close;
        real   gap;
        close = "";
        for (int first = 0; first < CODES; first++)
            for (int second = first + 1; second < CODES; second++) begin
                gap = level_of[first] - level_of[second];
                if (!(gap > 2.0 * tolerance || gap < -2.0 * tolerance))
                    close = {close, $sformatf(" %05b and %05b", 5'(first), 5'(second))};
            end
        check(close == "", {"the model's levels lie within twice the tolerance for codes", close});
    endtask

    // One SCLK period from low to low. SDI and SLOAD change with the falling edge,
    // so both have half a period of setup and of hold.
    task automatic cycle(input logic data, input logic load);
        sdi   = data;
        sload = load;
        #HALF sclk = 1'b1;
        #HALF sclk = 1'b0;
    endtask

    // Shifts a word in MSB first. SDO, sampled before each rising edge, must give the
    // word shifted in before, and CODE must hold.
    task automatic shift_word(input logic [4:0] word);
        logic [4:0] held;
        logic [4:0] readback;
        held = code;
        for (int position = 4; position >= 0; position--) begin
            readback[position] = sdo;
            cycle(word[position], 1'b0);
        end
        check(readback === shifted,
              $sformatf("SDO read back %05b while %05b was shifted in, expected %05b", readback, word, shifted));
        check(code === held, $sformatf("CODE moved from %05b to %05b while shifting", held, code));
        shifted = word;
    endtask

    // SDI carries the complement of the last bit during the load, so a load that also
    // shifted would change the register, whatever the word.
    task automatic load_word(input string when);
        sdi   = ~shifted[0];
        sload = 1'b1;
        #HALF sclk = 1'b1;
        expected_code = shifted;
        #HALF sclk = 1'b0;
        check(code === shifted, $sformatf("%s: CODE %05b after SLOAD, expected %05b", when, code, shifted));
        check(sdo === shifted[4], $sformatf("%s: SDO %b after SLOAD, expected %b", when, sdo, shifted[4]));
        #SETTLE check_out(when);
    endtask

    // The shift register resets to mid-scale with CODE, so SDO reads 1 in reset.
    task automatic reset_pulse(input string when);
        #(HALF / 2) rst_n = 1'b0;
        expected_code = MIDSCALE;
        #1 check(code === MIDSCALE, $sformatf("%s: CODE %05b in reset, expected 10000", when, code));
        check(sdo === 1'b1, $sformatf("%s: SDO %b in reset, expected 1", when, sdo));
    endtask

    task automatic release_reset(input string when);
        #(HALF / 2) rst_n = 1'b1;
        shifted = MIDSCALE;
        #SETTLE check_out(when);
        check(code === MIDSCALE, $sformatf("%s: CODE %05b after reset, expected 10000", when, code));
    endtask

    initial begin
        #WATCHDOG $fatal(1, "the testbench did not end within %0.0f ns", WATCHDOG);
    end

    initial begin
        if (!$value$plusargs("tolerance=%f", tolerance) || !(tolerance > 0.0))
            $fatal(1, "no positive +tolerance=VOLTS was given");

        // POWER-UP RESET
        #(2 * HALF) reset_pulse("power-up");
        release_reset("power-up");

        // LOAD WITH NOTHING SHIFTED
        load_word("load with nothing shifted after the power-up reset");

        // EVERY CODE
        for (int word = 0; word < CODES; word++) begin
            shift_word(5'(word));
            load_word($sformatf("load of %05b", 5'(word)));
            level_of[word] = expected_level;
        end
        check_distinct();

        // SECOND LOAD WITH NO SHIFT
        shift_word(5'b01101);
        load_word("load of 01101");
        load_word("second load of 01101");
        shift_word(5'b10010);
        load_word("load of 10010");

        // RESET DURING A LOAD
        for (int position = 4; position >= 2; position--)
            cycle(1'(5'b01011 >> position), 1'b0);
        reset_pulse("reset after three bits");
        cycle(1'b1, 1'b1);
        check(code === MIDSCALE, $sformatf("SLOAD in reset: CODE %05b, expected 10000", code));
        check(sdo === 1'b1, $sformatf("SLOAD in reset: SDO %b, expected 1", sdo));
        release_reset("reset after three bits");
        load_word("load with nothing shifted after a reset");
        shift_word(5'b00111);
        load_word("load of 00111 after reset");

        // RESET IN THE LOAD CYCLE
        shift_word(5'b11000);
        sdi = 1'b0;
        sload = 1'b1;
        #HALF sclk = 1'b1;
        expected_code = shifted;
        reset_pulse("reset while SCLK is high after a load edge");
        #(HALF / 2) sclk = 1'b0;
        sload = 1'b0;
        release_reset("reset while SCLK is high after a load edge");
        shift_word(5'b11000);
        load_word("load of 11000 after reset");

        // POWER-DOWN AND WAKE
        // OUT is not defined in PD and the register keeps its code. After the wake
        // sequence OUT follows the loaded code again, release step included.
        shift_word(5'b00101);
        load_word("load of 00101 before power-down");
        blank = 1'b1;
        power_down = 1'b1;
        #POWER_DOWN;
        check(out_level != out_level, $sformatf("in PD: OUT %.9f V, expected NaN", out_level));
        check(code === 5'b00101, $sformatf("in PD: CODE %05b, expected 00101", code));
        power_down = 1'b0;
        #WAKE_HOLD blank = 1'b0;
        #SETTLE check_out("after the wake");
        check(code === 5'b00101, $sformatf("after the wake: CODE %05b, expected 00101", code));
        load_word("load after the wake");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule

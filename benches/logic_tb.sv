`timescale 1ns/1ps

module logic_tb;

    localparam int  CODES     = 32;
    localparam real HALF      = 10.0;      // ns, SCLK at 50 MHz
    localparam real SETTLE    = 2000.0;    // ns, OUT after a code change
    localparam real WATCHDOG  = 1.0e6;     // ns
    localparam logic [4:0] MIDSCALE = 5'b10000;

    logic       rst_n;                     // unknown until the power-up reset
    logic       sclk  = 1'b0;
    logic       sdi   = 1'b0;
    logic       sload = 1'b0;
    logic [4:0] code;
    logic       sdo;
    real        in_level;
    real        out_level;

    real        vref;
    real        offset [CODES];
    bit         known [CODES];
    real        tolerance;
    int         failures = 0;
    int         checks = 0;
    logic [4:0] shifted;                   // expected content of the shift register

    orgel_trim_ctrl dut (
        .RST_N (rst_n),
        .SCLK  (sclk),
        .SDI   (sdi),
        .SLOAD (sload),
        .CODE  (code),
        .SDO   (sdo)
    );

    orgel_trim_model model (
        .IN   (in_level),
        .CODE (code),
        .OUT  (out_level)
    );

    // PARAMETERS
    // Only vref and the offsets are needed here. The model reads the same file and
    // judges every other line itself.
    task automatic read_parameters();
        string path, line, name, text, rest, index;
        int    channel;
        int    fields;
        int    number;
        real   value;
        bit    have_vref = 1'b0;

        if (!$value$plusargs("model=%s", path))
            $fatal(1, "no +model=PATH was given");
        if (!$value$plusargs("tolerance=%f", tolerance) || !(tolerance > 0.0))
            $fatal(1, "no positive +tolerance=VOLTS was given");
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "%s can't be read", path);
        foreach (known[i])
            known[i] = 1'b0;

        while ($fgets(line, channel) != 0) begin
            fields = $sscanf(line, "%s %s %s", name, text, rest);
            if (fields < 1 || name[0] == "#")
                continue;
            if (fields < 2 || $sscanf(text, "%f", value) != 1 || (fields == 3 && rest[0] != "#"))
                $fatal(1, "garbled parameter line: %s", line);
            if (name == "vref") begin
                vref = value;
                have_vref = 1'b1;
            end else if (name.len() > 7 && name.substr(0, 6) == "offset_") begin
                index = name.substr(7, name.len() - 1);
                number = index.atoi();
                if (number < 0 || number >= CODES || $sformatf("%0d", number) != index)
                    $fatal(1, "unknown offset name %s", name);
                offset[number] = value;
                known[number] = 1'b1;
            end
        end
        $fclose(channel);

        if (!have_vref)
            $fatal(1, "%s gives no vref", path);
        foreach (known[i])
            if (!known[i])
                $fatal(1, "%s gives no offset_%0d", path, i);
    endtask

    // CHECKS
    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    task automatic check_out(input logic [4:0] word, input string when);
        real expected;
        expected = vref + offset[word];
        check(out_level >= expected - tolerance && out_level <= expected + tolerance,
              $sformatf("%s: OUT %.9f V, code %05b gives %.9f V", when, out_level, word, expected));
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
        cycle(~shifted[0], 1'b1);
        check(code === shifted, $sformatf("%s: CODE %05b after SLOAD, expected %05b", when, code, shifted));
        check(sdo === shifted[4], $sformatf("%s: SDO %b after SLOAD, expected %b", when, sdo, shifted[4]));
        #SETTLE check_out(shifted, when);
    endtask

    task automatic reset_pulse(input string when);
        #(HALF / 2) rst_n = 1'b0;
        #1 check(code === MIDSCALE, $sformatf("%s: CODE %05b in reset, expected 10000", when, code));
        check(sdo === 1'b0, $sformatf("%s: SDO %b in reset, expected 0", when, sdo));
    endtask

    task automatic release_reset(input string when);
        #(HALF / 2) rst_n = 1'b1;
        shifted = '0;
        #SETTLE check_out(MIDSCALE, when);
        check(code === MIDSCALE, $sformatf("%s: CODE %05b after reset, expected 10000", when, code));
    endtask

    initial begin
        #WATCHDOG $fatal(1, "the testbench did not end within %0.0f ns", WATCHDOG);
    end

    initial begin
        read_parameters();
        in_level = vref;

        // POWER-UP RESET
        #(2 * HALF) reset_pulse("power-up");
        release_reset("power-up");

        // EVERY CODE
        for (int word = 0; word < CODES; word++) begin
            shift_word(5'(word));
            load_word($sformatf("load of %05b", 5'(word)));
        end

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
        check(sdo === 1'b0, $sformatf("SLOAD in reset: SDO %b, expected 0", sdo));
        release_reset("reset after three bits");
        shift_word(5'b00111);
        load_word("load of 00111 after reset");

        // RESET IN THE LOAD CYCLE
        shift_word(5'b11000);
        sdi = 1'b0;
        sload = 1'b1;
        #HALF sclk = 1'b1;
        reset_pulse("reset while SCLK is high after a load edge");
        #(HALF / 2) sclk = 1'b0;
        sload = 1'b0;
        release_reset("reset while SCLK is high after a load edge");
        shift_word(5'b11000);
        load_word("load of 11000 after reset");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule

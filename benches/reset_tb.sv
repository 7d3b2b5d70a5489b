`timescale 1ns/1ps

module reset_tb;

    localparam real STEP = 5.0;            // ns between changes

    logic       rst_n;
    logic       sclk;
    logic       sdi;
    logic       sload;
    logic [4:0] code;
    logic       sdo;

    int unknown_bits = 0;
    int samples = 0;

    orgel_trim_ctrl dut (
        .RST_N (rst_n),
        .SCLK  (sclk),
        .SDI   (sdi),
        .SLOAD (sload),
        .CODE  (code),
        .SDO   (sdo)
    );

    // Counts the output bits that are x or z.
    task automatic sample(input string when);
        int count;
        count = 0;
        for (int position = 0; position < 5; position++)
            if ($isunknown(code[position]))
                count++;
        if ($isunknown(sdo))
            count++;
        samples++;
        unknown_bits += count;
        if (count > 0)
            $display("UNKNOWN at %0.1f ns, %s: CODE %b SDO %b", $realtime, when, code, sdo);
    endtask

    task automatic hold(input string when);
        #STEP sample(when);
        #STEP;
    endtask

    initial begin
        // POWER-UP WITH EVERY INPUT UNKNOWN
        {rst_n, sclk, sdi, sload} = 'x;
        #STEP rst_n = 1'b0;
        hold("power-up reset, other inputs unknown");

        // OTHER INPUTS UNKNOWN OR FLOATING
        // Each line sets SCLK, SDI and SLOAD.
        {sclk, sdi, sload} = 3'bzzz;
        hold("other inputs floating");
        {sclk, sdi, sload} = 3'b1xx;
        hold("rising SCLK from z");
        {sclk, sdi, sload} = 3'bxx1;
        hold("SCLK unknown, SLOAD high");
        {sclk, sdi, sload} = 3'b1zx;
        hold("rising SCLK from x");
        {sclk, sdi, sload} = 3'b0xz;
        hold("falling SCLK");
        {sclk, sdi, sload} = 3'bz1x;
        hold("SCLK floating");
        {sclk, sdi, sload} = 3'b1x0;
        hold("rising SCLK, SDI unknown, SLOAD low");

        // RESET AFTER A LOAD
        // A word is shifted in and loaded, then the inputs turn unknown with the reset.
        rst_n = 1'b1;
        {sclk, sdi, sload} = 3'b000;
        for (int cycle = 0; cycle < 6; cycle++) begin
            sdi   = 1'(cycle % 2);
            sload = (cycle == 5);
            #STEP sclk = 1'b1;
            #STEP sclk = 1'b0;
        end
        #STEP;
        rst_n = 1'b0;
        {sclk, sdi, sload} = 3'bxxx;
        hold("reset after a load, other inputs unknown");
        {sclk, sdi, sload} = 3'b1xx;
        hold("rising SCLK after the second reset");
        {sclk, sdi, sload} = 3'bzzz;
        hold("other inputs floating after the second reset");

        $display("reset_unknown_bits = %0d", unknown_bits);
        $display("reset_samples = %0d", samples);
        $finish;
    end

endmodule

// Self-checking testbench of the trim register against a reference model.
`timescale 1ns/10ps

module trim_reg_tb;

    localparam real QUARTER = 5.0;      // SCLK at 50 MHz
    localparam real SETTLE = 2.0;       // outputs after an asynchronous reset
    localparam int SHOWN = 12;          // failures printed in full
    localparam int RANDOM_CYCLES = 600;

    logic SCLK = 1'b0;
    logic RST_N = 1'b1;
    logic SDI = 1'b0;
    logic SLE = 1'b0;
    wire [3:0] TRIM;
    wire SDO;

    jt_trim_reg dut (
        .SCLK(SCLK),
        .RST_N(RST_N),
        .SDI(SDI),
        .SLE(SLE),
        .TRIM(TRIM),
        .SDO(SDO)
    );

    // CELL DELAYS
    string sdf_file;

    initial
        if ($value$plusargs("sdf=%s", sdf_file))
            $sdf_annotate(sdf_file, dut);

    // REFERENCE MODEL
    // The shift register is kept as a number, the first bit written being its
    // most significant, so a shift doubles it and adds the new bit.
    int model_code;                     // shift register, 0 to 15
    int model_trim;                     // output register, 0 to 15

    task automatic model_reset();
        model_code = 0;
        model_trim = 8;
    endtask

    task automatic model_edge(input bit data, input bit load);
        if (load)
            model_trim = model_code;
        model_code = (2 * model_code + data) % 16;
    endtask

    function automatic logic model_sdo();
        return model_code >= 8;
    endfunction

    // COMPARISON
    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    bit released = 1'b0;

    task automatic report(input string what, input string values);
        failures++;
        if (failures <= SHOWN)
            $display("failure at %0.2f ns, %s: %s", $realtime, what, values);
        else if (failures == SHOWN + 1)
            $display("further failures are counted only");
    endtask

    task automatic check(input string what);
        logic [3:0] trim_wanted;
        logic sdo_wanted;
        trim_wanted = model_trim[3:0];
        sdo_wanted = model_sdo();
        checks++;
        if (released && (^{TRIM, SDO}) === 1'bx)
            unknown_outputs++;
        if (TRIM !== trim_wanted || SDO !== sdo_wanted)
            report(what, $sformatf("TRIM %b SDO %b, expected TRIM %b SDO %b", TRIM, SDO, trim_wanted, sdo_wanted));
    endtask

    // Compares TRIM with a code that the case itself knows, apart from the model.
    task automatic expect_trim(input string what, input logic [3:0] code);
        checks++;
        if (released && (^TRIM) === 1'bx)
            unknown_outputs++;
        if (TRIM !== code)
            report(what, $sformatf("TRIM %b, expected %b", TRIM, code));
    endtask

    // STIMULUS
    // Every period starts at a falling SCLK. Inputs move a quarter period
    // later, SCLK rises at the half, and the outputs are compared a quarter
    // period after the rising edge.
    task automatic cycle(input bit data, input bit load, input bit clocked, input string what);
        #(QUARTER);
        SDI = data;
        SLE = load;
        #(QUARTER);
        if (clocked) begin
            SCLK = 1'b1;
            if (RST_N)
                model_edge(data, load);
        end
        #(QUARTER);
        check(what);
        #(QUARTER);
        SCLK = 1'b0;
    endtask

    // A period in which RST_N moves with the other inputs, checked at once.
    task automatic reset_cycle(input bit level, input bit clocked, input string what);
        #(QUARTER);
        SDI = ~SDI;
        SLE = 1'b0;
        RST_N = level;
        if (!level)
            model_reset();
        else
            released = 1'b1;
        #(SETTLE);
        check(what);
        #(QUARTER - SETTLE);
        if (clocked) begin
            SCLK = 1'b1;
            if (RST_N)
                model_edge(SDI, SLE);
        end
        #(QUARTER);
        check(what);
        #(QUARTER);
        SCLK = 1'b0;
    endtask

    // A clocked period whose high phase ends with RST_N asserted.
    task automatic late_reset_cycle(input bit data, input bit load, input string what);
        #(QUARTER);
        SDI = data;
        SLE = load;
        #(QUARTER);
        SCLK = 1'b1;
        model_edge(data, load);
        #(QUARTER);
        check(what);
        RST_N = 1'b0;
        model_reset();
        #(SETTLE);
        check(what);
        #(QUARTER - SETTLE);
        SCLK = 1'b0;
    endtask

    // Reset asserted and released with SCLK low throughout.
    task automatic idle_reset(input string what);
        reset_cycle(1'b0, 1'b0, what);
        reset_cycle(1'b1, 1'b0, what);
        cycle(1'b0, 1'b0, 1'b0, what);
    endtask

    // Four data edges, MSB first, then the load edge. SDO is taken after each
    // edge, after the first edge in bit 4.
    task automatic write_code(input logic [3:0] code, input bit load, input string what,
                              output logic [4:0] sdo_seen);
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            cycle(code[bit_index], 1'b0, 1'b1, what);
            sdo_seen[bit_index + 1] = SDO;
        end
        cycle(~code[0], load, 1'b1, what);
        sdo_seen[0] = SDO;
    endtask

    // CASES
    logic [4:0] sdo_seen;
    logic [4:0] sdo_before;
    logic [3:0] read_back;
    logic [3:0] code;
    logic [3:0] held;
    int seed = 32'h5ca1ab1e;
    int draw;
    int reset_left;

    initial begin
        model_reset();

        // Reset with SCLK idle
        #(4 * QUARTER);
        reset_cycle(1'b0, 1'b0, "reset asserted, SCLK idle");
        cycle(1'b0, 1'b0, 1'b0, "reset held, SCLK idle");
        reset_cycle(1'b1, 1'b0, "reset released, SCLK idle");
        cycle(1'b1, 1'b0, 1'b0, "after release, SCLK idle");

        // First write after a reset with SCLK idle
        for (int step = 0; step < 16; step++) begin
            code = 4'(8 + step);
            idle_reset("reset before first write");
            write_code(code, 1'b1, "first write after reset", sdo_seen);
            expect_trim("first write after reset", code);
        end

        // Every code written and read back
        // The load edge shifts as well, so a code leaves SDO from its fourth
        // data edge to the second data edge of the next write.
        idle_reset("reset before read-back");
        for (int step = 0; step <= 16; step++) begin
            code = (step == 16) ? 4'b0000 : 4'(step * 7 + 3);
            sdo_before = sdo_seen;
            write_code(code, 1'b1, "read-back", sdo_seen);
            expect_trim("code loaded", code);
            if (step > 0) begin
                read_back = {sdo_before[1:0], sdo_seen[4:3]};
                checks++;
                if ((^read_back) === 1'bx)
                    unknown_outputs++;
                if (read_back !== held)
                    report("read-back through SDO", $sformatf("read %b, written %b", read_back, held));
            end
            held = code;
        end

        // Writes with SLE held low
        write_code(4'b0110, 1'b1, "load before SLE low", sdo_seen);
        for (int step = 0; step < 8; step++) begin
            write_code(4'(step * 5 + 1), 1'b0, "write with SLE low", sdo_seen);
            expect_trim("write with SLE low", 4'b0110);
        end

        // Resets in mid-write, SCLK running and stopped
        for (int running = 1; running >= 0; running--) begin
            for (int bits = 0; bits <= 4; bits++) begin
                held = 4'(3 * bits + 5 * running + 1);
                write_code(held, 1'b1, "load before mid-write reset", sdo_seen);
                code = ~held;
                for (int bit_index = 3; bit_index > 3 - bits; bit_index--)
                    if (running && bit_index == 4 - bits)
                        late_reset_cycle(code[bit_index], 1'b0, "reset in SCLK high, running");
                    else
                        cycle(code[bit_index], 1'b0, 1'b1, "write cut by reset");
                if (running) begin
                    if (bits == 0)
                        reset_cycle(1'b0, 1'b1, "reset asserted, SCLK running");
                    cycle(1'b1, 1'b1, 1'b1, "reset held, SCLK running");
                    cycle(1'b1, 1'b0, 1'b1, "reset held, SCLK running");
                    reset_cycle(1'b1, 1'b1, "reset released, SCLK running");
                end else begin
                    reset_cycle(1'b0, 1'b0, "reset asserted, SCLK stopped");
                    cycle(1'b1, 1'b1, 1'b0, "reset held, SCLK stopped");
                    reset_cycle(1'b1, 1'b0, "reset released, SCLK stopped");
                end
                expect_trim("after mid-write reset", 4'b1000);
                write_code(code, 1'b1, "write after mid-write reset", sdo_seen);
                expect_trim("write after mid-write reset", code);
            end
        end

        // Random sequence, fixed seed
        reset_left = 0;
        for (int step = 0; step < RANDOM_CYCLES; step++) begin
            draw = $random(seed);
            if (reset_left > 0) begin
                reset_left--;
                if (reset_left == 0)
                    reset_cycle(1'b1, draw[4:2] != 0, "random, reset released");
                else
                    cycle(draw[0], draw[1], draw[4:2] != 0, "random, reset held");
            end else if (draw[9:5] == 0) begin
                reset_left = 1 + draw[11:10];
                reset_cycle(1'b0, draw[4:2] != 0, "random, reset asserted");
            end else begin
                cycle(draw[0], draw[14:12] < 2, draw[4:2] != 0, "random");
            end
        end
        if (!RST_N)
            reset_cycle(1'b1, 1'b0, "random, reset released");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

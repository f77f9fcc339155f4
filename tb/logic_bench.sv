// ---------------------------------------------------------------------------
// logic_bench.sv    March C- controller on the model, with memory faults
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_bench;

    localparam int               WIDTH       = 16;
    localparam int               ROW_BITS    = 5;
    localparam int               WORDS       = 64;
    localparam real              PERIOD_NS   = 10.0;
    localparam real              SETTLE_NS   = 3.0;
    localparam logic [WIDTH-1:0] POWER_UP    = 16'h5ac3;
    localparam int               CYCLE_SLACK = 50;
    localparam int               MAX_CASES   = 200;
    localparam int               RESET_HOLD  = 4;
    localparam int               ABORT_AFTER = 700;

    // -----------------------------------------------------------------------
    // Clock, controller and model
    // -----------------------------------------------------------------------

    logic clk = 1'b0;

    always #(PERIOD_NS / 2) clk = ~clk;

    logic                rst_n;
    logic                start;
    logic [ROW_BITS-1:0] first_row = '0;
    logic [ROW_BITS:0]   row_count = '0;
    logic [WIDTH-1:0]    q;

    logic                re, we, done, pass;
    logic [ROW_BITS:0]   ra, wa, fail_addr;
    logic [WIDTH-1:0]    d;
    logic [7:0]          error_count;

    logic                model_we;
    logic [5:0]          model_ra, model_wa;
    logic [WIDTH-1:0]    model_q;

    march_ctrl #(.WIDTH(WIDTH), .ROW_BITS(ROW_BITS)) controller (
        .clk, .rst_n, .start, .first_row, .row_count, .q,
        .re, .we, .ra, .wa, .d, .done, .pass, .fail_addr, .error_count
    );

    sacrbl_model model (
        .CLK(clk), .RE(re), .WE(model_we), .RA(model_ra), .WA(model_wa), .D(d), .Q(model_q)
    );

    // -----------------------------------------------------------------------
    // Fault injection
    // -----------------------------------------------------------------------

    typedef enum int {
        NONE, STUCK0, STUCK1, RISE_FAIL, FALL_FAIL, READ_FLIP,
        CF_RISE_0, CF_RISE_1, CF_FALL_0, CF_FALL_1, CF_RISE_FLIP, CF_FALL_FLIP, WRITE_FLIP,
        WRITE_INSTEAD, WRITE_ALSO, WRITE_NONE, READ_INSTEAD, READ_NONE
    } fault_kind;

    // The word is the faulty cell, the victim or the decoded address. The
    // other word is the aggressor or the second word that the decoder reaches.
    fault_kind fault       = NONE;
    int        fault_word  = 0;
    int        fault_bit   = 0;
    int        fault_other = 0;

    logic      q_unknown   = 1'b1;
    logic      read_blank  = 1'b0;

    // Decoder faults on the bus
    assign model_we = we && !(fault == WRITE_NONE && wa == fault_word);
    assign model_wa = (fault == WRITE_INSTEAD && wa == fault_word) ? 6'(fault_other) : wa;
    assign model_ra = (fault == READ_INSTEAD && ra == fault_word) ? 6'(fault_other) : ra;
    assign q        = q_unknown ? 'x : read_blank ? '0 : model_q;

    // A read that reaches no word leaves its bitline precharged, which the
    // sense amplifier reads as 0. The mask follows the read 1 ns after its
    // edge, before Q moves and long before the controller samples it.
    always @(posedge clk)
        if (re === 1'b1)
            read_blank <= #1 (fault == READ_NONE && ra == fault_word);

    function automatic logic stored_bit(input int word, input int b);
        return model.words[word][b];
    endfunction

    // Cell faults act on the array once the write of the cycle has landed
    // (T_SAE_NS after the edge) and well before the next read.
    always @(posedge clk) begin : cell_faults
        logic victim_before;
        logic aggressor_before;
        logic wrote_other;
        logic wrote_word;
        logic read_word;
        logic rose;
        logic fell;

        if (fault != NONE) begin
            victim_before    = stored_bit(fault_word, fault_bit);
            aggressor_before = stored_bit(fault_other, fault_bit);
            wrote_other      = (we === 1'b1) && (wa == fault_other);
            wrote_word       = (we === 1'b1) && (wa == fault_word);
            read_word        = (re === 1'b1) && (ra == fault_word);

            #(SETTLE_NS);
            rose = (aggressor_before === 1'b0) && (stored_bit(fault_other, fault_bit) === 1'b1);
            fell = (aggressor_before === 1'b1) && (stored_bit(fault_other, fault_bit) === 1'b0);

            case (fault)
                STUCK0:       model.words[fault_word][fault_bit] = 1'b0;
                STUCK1:       model.words[fault_word][fault_bit] = 1'b1;
                RISE_FAIL:    if (victim_before === 1'b0 && stored_bit(fault_word, fault_bit) === 1'b1)
                                  model.words[fault_word][fault_bit] = 1'b0;
                FALL_FAIL:    if (victim_before === 1'b1 && stored_bit(fault_word, fault_bit) === 1'b0)
                                  model.words[fault_word][fault_bit] = 1'b1;
                READ_FLIP:    if (read_word)
                                  model.words[fault_word][fault_bit] = ~stored_bit(fault_word, fault_bit);
                CF_RISE_0:    if (rose) model.words[fault_word][fault_bit] = 1'b0;
                CF_RISE_1:    if (rose) model.words[fault_word][fault_bit] = 1'b1;
                CF_FALL_0:    if (fell) model.words[fault_word][fault_bit] = 1'b0;
                CF_FALL_1:    if (fell) model.words[fault_word][fault_bit] = 1'b1;
                CF_RISE_FLIP: if (rose) model.words[fault_word][fault_bit] = ~stored_bit(fault_word, fault_bit);
                CF_FALL_FLIP: if (fell) model.words[fault_word][fault_bit] = ~stored_bit(fault_word, fault_bit);
                WRITE_FLIP:   if (wrote_other)
                                  model.words[fault_word][fault_bit] = ~stored_bit(fault_word, fault_bit);
                WRITE_ALSO:   if (wrote_word)
                                  model.words[fault_other] = model.words[fault_word];
                default:      ;
            endcase
        end
    end

    // Every word starts from one mixed pattern, so a word that is never
    // written reads wrong rather than unknown. An unknown Q would not count
    // as a mismatch in the controller.
    task automatic power_up_array();
        for (int w = 0; w < WORDS; w++)
            model.words[w] = POWER_UP;
        if (fault == STUCK0)
            model.words[fault_word][fault_bit] = 1'b0;
        if (fault == STUCK1)
            model.words[fault_word][fault_bit] = 1'b1;
    endtask

    // -----------------------------------------------------------------------
    // Checks and monitors
    // -----------------------------------------------------------------------

    int failures        = 0;
    int unknown_outputs = 0;
    int unknown_reads   = 0;
    bit read_pending    = 1'b0;

    task automatic fail(input string text);
        failures++;
        $display("FAIL  %s", text);
    endtask

    function automatic bit outputs_unknown();
        return (^{re, we, ra, wa, d, done, pass, fail_addr, error_count}) === 1'bx;
    endfunction

    task automatic check_known(input string where);
        if (outputs_unknown()) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("FAIL  unknown output %s at %0t: re %b we %b ra %b wa %b d %b done %b pass %b fail_addr %b error_count %b",
                         where, $realtime, re, we, ra, wa, d, done, pass, fail_addr, error_count);
        end
    endtask

    // Outputs 1 ns after every clock edge, from the first edge on
    initial begin
        @(posedge clk);
        forever begin
            #1 check_known(rst_n === 1'b0 ? "in reset" : "in run");
            @(clk);
        end
    end

    // Q at the edge that samples each read
    always @(posedge clk) begin
        if (read_pending && !q_unknown && $isunknown(q))
            unknown_reads++;
        read_pending = (re === 1'b1);
    end

    task automatic check_idle(input string where);
        if (re !== 1'b0 || we !== 1'b0 || done !== 1'b0 || pass !== 1'b0 || error_count !== 8'd0)
            fail($sformatf("%s: outputs not idle (re %b we %b done %b pass %b error_count %0d)",
                           where, re, we, done, pass, error_count));
    endtask

    // -----------------------------------------------------------------------
    // Reset and March runs
    // -----------------------------------------------------------------------

    // Start and Q are unknown for as long as reset is asserted.
    task automatic hold_reset(input string where, input bit check_now);
        rst_n     = 1'b0;
        start     = 1'bx;
        q_unknown = 1'b1;
        if (check_now) begin
            #0.1 check_known(where);
            check_idle(where);
        end
        repeat (RESET_HOLD) begin
            @(clk);
            #0.5 check_idle(where);
        end
        @(posedge clk);
        #2;
        start     = 1'b0;
        q_unknown = 1'b0;
        rst_n     = 1'b1;
    endtask

    task automatic march(input int first, input int rows, output int cycles);
        int limit;

        limit         = 40 * rows + CYCLE_SLACK;
        first_row     = ROW_BITS'(first);
        row_count     = (ROW_BITS + 1)'(rows);
        unknown_reads = 0;
        @(posedge clk);
        #1 start = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < limit) begin
            @(posedge clk);
            if (done !== 1'b1)
                cycles++;
        end
        repeat (2) @(negedge clk);
        #1;
    endtask

    // -----------------------------------------------------------------------
    // Case list
    // -----------------------------------------------------------------------

    string     case_name      [MAX_CASES];
    fault_kind case_kind      [MAX_CASES];
    string     case_kind_text [MAX_CASES];
    int        case_first     [MAX_CASES];
    int        case_rows      [MAX_CASES];
    int        case_word      [MAX_CASES];
    int        case_bit       [MAX_CASES];
    int        case_other     [MAX_CASES];
    bit        case_pass      [MAX_CASES];
    int        case_addr      [MAX_CASES];
    int        case_count     = 0;

    // Dash for an unused field (-1)
    task automatic parse_field(input string text, output bit ok, output int value);
        ok    = 1'b1;
        value = 0;
        if (text == "-")
            value = -1;
        else if (text.len() == 0 || text.len() > 4)
            ok = 1'b0;
        else
            for (int i = 0; i < text.len(); i++) begin
                if (text[i] < "0" || text[i] > "9")
                    ok = 1'b0;
                value = value * 10 + (text[i] - "0");
            end
    endtask

    task automatic kind_from_text(input string text, output bit ok, output fault_kind kind);
        string names [18];

        names = '{"none", "stuck0", "stuck1", "rise_fail", "fall_fail", "read_flip",
                  "cf_rise_0", "cf_rise_1", "cf_fall_0", "cf_fall_1", "cf_rise_flip", "cf_fall_flip",
                  "write_flip", "write_instead", "write_also", "write_none", "read_instead", "read_none"};
        ok   = 1'b0;
        kind = NONE;
        for (int i = 0; i < 18; i++)
            if (text == names[i]) begin
                ok   = 1'b1;
                kind = fault_kind'(i);
            end
    endtask

    // Fields each kind needs: word, bit and other word
    function automatic bit [2:0] kind_fields(input fault_kind kind);
        case (kind)
            NONE:                                             return 3'b000;
            STUCK0, STUCK1, RISE_FAIL, FALL_FAIL, READ_FLIP:  return 3'b110;
            WRITE_INSTEAD, WRITE_ALSO, READ_INSTEAD:          return 3'b101;
            WRITE_NONE, READ_NONE:                            return 3'b100;
            default:                                          return 3'b111;
        endcase
    endfunction

    task automatic bad_line(input string path, input int number, input string why);
        $display("logic_bench: %s line %0d: %s", path, number, why);
        $fatal(1);
    endtask

    task automatic load_cases(input string path);
        int        file;
        int        number;
        int        fields;
        bit        ok;
        int        values [6];
        string     line;
        string     name_text, kind_text, first_text, rows_text, word_text;
        string     bit_text, other_text, expect_text, address_text, reason_text;
        fault_kind kind;
        bit [2:0]  needed;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("logic_bench: cannot open case file %s", path);
            $fatal(1);
        end

        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            fields = $sscanf(line, "%s %s %s %s %s %s %s %s %s %s", name_text, kind_text, first_text,
                             rows_text, word_text, bit_text, other_text, expect_text, address_text,
                             reason_text);
            if (fields <= 0 || name_text.substr(0, 0) == "#")
                continue;
            if (fields < 10)
                bad_line(path, number, "needs name, kind, first row, rows, word, bit, other, pass or fail, address and a reason");
            if (case_count == MAX_CASES)
                bad_line(path, number, "too many cases");

            // fields
            kind_from_text(kind_text, ok, kind);
            if (!ok)
                bad_line(path, number, {"unknown fault kind ", kind_text});
            parse_field(first_text, ok, values[0]);
            if (!ok)
                bad_line(path, number, {"first row is not a number: ", first_text});
            parse_field(rows_text, ok, values[1]);
            if (!ok)
                bad_line(path, number, {"rows is not a number: ", rows_text});
            parse_field(word_text, ok, values[2]);
            if (!ok)
                bad_line(path, number, {"word is not a number: ", word_text});
            parse_field(bit_text, ok, values[3]);
            if (!ok)
                bad_line(path, number, {"bit is not a number: ", bit_text});
            parse_field(other_text, ok, values[4]);
            if (!ok)
                bad_line(path, number, {"other word is not a number: ", other_text});
            parse_field(address_text, ok, values[5]);
            if (!ok)
                bad_line(path, number, {"address is not a number: ", address_text});

            // ranges
            if (values[0] < 0 || values[0] > 31)
                bad_line(path, number, "first row must be 0 to 31");
            if (values[1] < 1 || values[1] > 32)
                bad_line(path, number, "rows must be 1 to 32");
            needed = kind_fields(kind);
            if (needed[2] ? (values[2] < 0 || values[2] >= WORDS) : values[2] != -1)
                bad_line(path, number, "word must be 0 to 63, or a dash where the kind has none");
            if (needed[1] ? (values[3] < 0 || values[3] >= WIDTH) : values[3] != -1)
                bad_line(path, number, "bit must be 0 to 15, or a dash where the kind has none");
            if (needed[0] ? (values[4] < 0 || values[4] >= WORDS || values[4] == values[2]) : values[4] != -1)
                bad_line(path, number, "other word must be 0 to 63 and differ from word, or a dash where the kind has none");
            if (expect_text == "pass") begin
                if (values[5] != -1)
                    bad_line(path, number, "a passing case has a dash for its address");
            end else if (expect_text == "fail") begin
                if (values[5] < 0 || values[5] >= WORDS)
                    bad_line(path, number, "a failing case needs an address 0 to 63");
            end else begin
                bad_line(path, number, {"expected pass or fail, found ", expect_text});
            end

            case_name[case_count]      = name_text;
            case_kind[case_count]      = kind;
            case_kind_text[case_count] = kind_text;
            case_first[case_count]     = values[0];
            case_rows[case_count]      = values[1];
            case_word[case_count]      = values[2];
            case_bit[case_count]       = values[3];
            case_other[case_count]     = values[4];
            case_pass[case_count]      = (expect_text == "pass");
            case_addr[case_count]      = values[5];
            case_count++;
        end
        $fclose(file);

        if (case_count == 0) begin
            $display("logic_bench: %s holds no case", path);
            $fatal(1);
        end
    endtask

    // -----------------------------------------------------------------------
    // One case
    // -----------------------------------------------------------------------

    task automatic run_case(input int index);
        int    cycles;
        int    expected_cycles;
        string name;

        // Ten operations a word in each background, and two more cycles
        // until the last read is checked
        name            = case_name[index];
        expected_cycles = 40 * case_rows[index] + 2;
        fault           = case_kind[index];
        fault_word      = case_word[index] < 0 ? 0 : case_word[index];
        fault_bit       = case_bit[index] < 0 ? 0 : case_bit[index];
        fault_other     = case_other[index] < 0 ? 0 : case_other[index];
        read_blank      = 1'b0;

        power_up_array();
        hold_reset({name, " reset"}, 1'b1);
        march(case_first[index], case_rows[index], cycles);

        $display("case %-20s %-13s rows %2d+%-2d  done %b  pass %b  fail_addr %2d  errors %3d  cycles %0d",
                 name, case_kind_text[index], case_first[index], case_rows[index],
                 done, pass, fail_addr, error_count, cycles);

        if (done !== 1'b1)
            fail($sformatf("%s: not done after %0d cycles", name, cycles));
        else if (cycles != expected_cycles)
            fail($sformatf("%s: done after %0d cycles, expected %0d", name, cycles, expected_cycles));
        if (unknown_reads != 0)
            fail($sformatf("%s: Q unknown at %0d reads", name, unknown_reads));
        if (case_pass[index]) begin
            if (pass !== 1'b1 || error_count !== 8'd0 || fail_addr !== '0)
                fail($sformatf("%s: expected pass, got pass %b fail_addr %0d errors %0d",
                               name, pass, fail_addr, error_count));
        end else begin
            if (pass !== 1'b0 || error_count === 8'd0)
                fail($sformatf("%s: expected a failure at %0d, got pass %b errors %0d",
                               name, case_addr[index], pass, error_count));
            else if (fail_addr !== 6'(case_addr[index]))
                fail($sformatf("%s: first failure at %0d, expected %0d", name, fail_addr, case_addr[index]));
        end

        start = 1'b0;
        fault = NONE;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        string path;
        int    cycles;

        if (!$value$plusargs("cases=%s", path))
            path = "tests/cases/logic_faults.txt";
        load_cases(path);

        // Reset from power-up, before the first clock edge
        #1 hold_reset("power-up reset", 1'b0);

        // Reset in the middle of a full-array run, then a clean window
        power_up_array();
        first_row = '0;
        row_count = 6'd32;
        @(posedge clk);
        #1 start = 1'b1;
        repeat (ABORT_AFTER) @(posedge clk);
        #3.3 hold_reset("mid-run reset", 1'b1);
        march(9, 4, cycles);
        if (done !== 1'b1 || pass !== 1'b1 || cycles != 40 * 4 + 2)
            fail($sformatf("run after mid-run reset: done %b pass %b cycles %0d", done, pass, cycles));
        start = 1'b0;

        for (int i = 0; i < case_count; i++)
            run_case(i);

        $display("cases run: %0d", case_count);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

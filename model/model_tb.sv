// ---------------------------------------------------------------------------
// model_tb.sv    model reads from a vector file, and March C-
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

    parameter real VDD          = 1.80;
    parameter real I_CELL_UA    = 76.7;
    parameter real C_RBL_FF     = 33.4;
    parameter real DV_ZERO_MV   = 34.7;
    parameter real DV_REF_MV    = 192.1;
    parameter real K_COUPLE     = 0.092;
    parameter real T_WL_NS      = 0.500;
    parameter real T_WLOFF_NS   = 0.828;
    parameter real T_SAE_NS     = 0.923;
    parameter real TAU_NS       = 0.070;
    parameter real T_Q_RISE_NS  = 0.908;
    parameter real T_Q_FALL_NS  = 0.844;
    parameter real SIGMA_OS_MV  = 4.7;
    parameter int  SEED         = 1;

    localparam real PERIOD_NS  = 10.0;
    localparam int  MAX_CYCLES = 2000;

    logic        clk = 1'b0;
    logic        re, we;
    logic [5:0]  ra, wa;
    logic [15:0] d, q;

    sacrbl_model #(
        .VDD(VDD), .I_CELL_UA(I_CELL_UA), .C_RBL_FF(C_RBL_FF), .DV_ZERO_MV(DV_ZERO_MV),
        .DV_REF_MV(DV_REF_MV), .K_COUPLE(K_COUPLE), .T_WL_NS(T_WL_NS), .T_WLOFF_NS(T_WLOFF_NS),
        .T_SAE_NS(T_SAE_NS), .TAU_NS(TAU_NS), .T_Q_RISE_NS(T_Q_RISE_NS), .T_Q_FALL_NS(T_Q_FALL_NS),
        .SIGMA_OS_MV(SIGMA_OS_MV), .SEED(SEED)
    ) model (
        .CLK(clk), .RE(re), .WE(we), .RA(ra), .WA(wa), .D(d), .Q(q)
    );

    // Rising edges at whole periods, as in the transistor benches
    initial begin
        #(PERIOD_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // -----------------------------------------------------------------------
    // March C- over the whole array
    // -----------------------------------------------------------------------

    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        march_re, march_we, done, pass;
    logic [5:0]  march_ra, march_wa, fail_addr;
    logic [15:0] march_d;
    logic [7:0]  error_count;

    march_ctrl #(.WIDTH(16), .ROW_BITS(5)) controller (
        .clk(clk), .rst_n(rst_n), .start(start), .first_row(5'd0), .row_count(6'd32), .q(q),
        .re(march_re), .we(march_we), .ra(march_ra), .wa(march_wa), .d(march_d),
        .done(done), .pass(pass), .fail_addr(fail_addr), .error_count(error_count)
    );

    task automatic run_march();
        int cycles;
        re = 1'b0; we = 1'b0; ra = '0; wa = '0; d = '0;
        #(2.5 * PERIOD_NS);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        fork
            forever @(march_re, march_we, march_ra, march_wa, march_d) begin
                re = march_re; we = march_we; ra = march_ra; wa = march_wa; d = march_d;
            end
        join_none
        cycles = 0;
        while (done !== 1'b1 && cycles < MAX_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (done !== 1'b1) begin
            $display("model_tb: March C- not done after %0d cycles", cycles);
            $fatal(1);
        end
        if ($isunknown({pass, error_count, fail_addr})) begin
            $display("model_tb: unknown March result");
            $fatal(1);
        end
        $display("march_cycles = %0d", cycles);
        $display("march_errors = %0d", error_count);
        if (!pass)
            $display("march_first_fail = %0d", fail_addr);
    endtask

    // -----------------------------------------------------------------------
    // Reads from a vector file
    // -----------------------------------------------------------------------

    // One cycle a line: re we ra wa d expect, in hex. Bit 0 is compared with
    // the transistor bench, whose column pair has no offset, so the caller
    // sets SIGMA_OS_MV to 0 for this run. Figures are taken 7.5 ns after
    // each edge, and the next inputs applied 2 ns before the next edge.
    task automatic run_vectors(input string path);
        int         file, fields, cycle, errors, reads0, reads1, edges;
        logic [3:0] read_enable, write_enable;
        logic [7:0] read_address, write_address;
        logic [15:0] data, expect_data;
        real        worst_access, least_dv0, least_dv1, edge_time;
        logic       q_before;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model_tb: cannot open %s", path);
            $fatal(1);
        end
        errors = 0; reads0 = 0; reads1 = 0; edges = 0;
        worst_access = 0.0; least_dv0 = 1.0e9; least_dv1 = 1.0e9;
        re = 1'b0; we = 1'b0; ra = '0; wa = '0; d = '0;

        // every cell starts at 0, as in the transistor bench
        #0;
        for (int w = 0; w < 64; w++)
            model.words[w] = '0;

        cycle = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%h %h %h %h %h %h\n", read_enable, write_enable, read_address,
                             write_address, data, expect_data);
            if (fields != 6) begin
                if (fields <= 0 && $feof(file))
                    break;
                $display("model_tb: %s: line %0d has %0d fields", path, cycle + 1, fields);
                $fatal(1);
            end
            cycle++;

            // inputs settle 2 ns before the rising edge
            #(cycle * PERIOD_NS - 2.0 - $realtime);
            re = read_enable[0]; we = write_enable[0];
            ra = read_address[5:0]; wa = write_address[5:0]; d = data;
            q_before = q[0];
            @(posedge clk);
            edge_time = $realtime;
            #(PERIOD_NS - 2.5);

            if (re) begin
                if (q[0] !== expect_data[0])
                    errors++;
                if (model.read_stored[0] === 1'b1) begin
                    reads1++;
                    if (model.read_dv_mv[0] < least_dv1) least_dv1 = model.read_dv_mv[0];
                end else if (model.read_stored[0] === 1'b0) begin
                    reads0++;
                    if (model.read_dv_mv[0] < least_dv0) least_dv0 = model.read_dv_mv[0];
                end
                if (q[0] !== q_before && q[0] === expect_data[0]) begin
                    edges++;
                    if (model.read_access_ns[0] > worst_access) worst_access = model.read_access_ns[0];
                end
            end
        end
        $fclose(file);

        // A figure with no read behind it is left out, for the caller to
        // report, since a circuit fault can leave no Q edge at all.
        $display("model_errors = %0d", errors);
        if (edges > 0)
            $display("model_access_ns = %.4f", worst_access);
        if (reads0 > 0)
            $display("model_dv_read0_mv = %.2f", least_dv0);
        if (reads1 > 0)
            $display("model_dv_read1_mv = %.2f", least_dv1);
    endtask

    initial begin
        string mode, path;
        if (!$value$plusargs("mode=%s", mode)) mode = "march";
        if (mode == "march")
            run_march();
        else if (mode == "vectors" && $value$plusargs("vectors=%s", path))
            run_vectors(path);
        else begin
            $display("model_tb: +mode=march or +mode=vectors +vectors=FILE");
            $fatal(1);
        end
        $finish;
    end

endmodule

// ---------------------------------------------------------------------------
// march_ctrl.sv    March C- self-test controller for sacrbl
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module march_ctrl #(
    parameter int WIDTH    = 8,
    parameter int ROW_BITS = 5
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic [ROW_BITS-1:0] first_row,
    input  logic [ROW_BITS:0]   row_count,
    input  logic [WIDTH-1:0]    q,

    output logic                re,
    output logic                we,
    output logic [ROW_BITS:0]   ra,
    output logic [ROW_BITS:0]   wa,
    output logic [WIDTH-1:0]    d,
    output logic                done,
    output logic                pass,
    output logic [ROW_BITS:0]   fail_addr,
    output logic [7:0]          error_count
);

    localparam int INDEX_BITS = ROW_BITS + 1;

    // -----------------------------------------------------------------------
    // Sequencer state (falling edge)
    // -----------------------------------------------------------------------

    logic                  running;
    logic                  finished;
    logic                  inverse;
    logic [2:0]            element;
    logic                  step;
    logic [INDEX_BITS-1:0] index;

    logic                  next_running;
    logic                  next_finished;
    logic                  next_inverse;
    logic [2:0]            next_element;
    logic                  next_step;
    logic [INDEX_BITS-1:0] next_index;

    logic [INDEX_BITS:0]   words;
    logic [INDEX_BITS-1:0] last_index;

    assign words      = {row_count, 1'b0};
    assign last_index = INDEX_BITS'(words - 1'b1);

    // Elements 0 to 5: up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, up r0
    function automatic logic element_down(input logic [2:0] e);
        return (e == 3'd3) || (e == 3'd4);
    endfunction

    function automatic logic element_single(input logic [2:0] e);
        return (e == 3'd0) || (e == 3'd5);
    endfunction

    // Next operation
    always_comb begin
        next_running  = running;
        next_finished = finished;
        next_inverse  = inverse;
        next_element  = element;
        next_step     = step;
        next_index    = index;

        if (!running) begin
            if (start && !finished) begin
                if (row_count == '0) begin
                    next_finished = 1'b1;
                end else begin
                    next_running = 1'b1;
                    next_inverse = 1'b0;
                    next_element = 3'd0;
                    next_step    = 1'b0;
                    next_index   = '0;
                end
            end
        end else if (!step && !element_single(element)) begin
            next_step = 1'b1;
        end else if (element_down(element) && index != '0) begin
            next_step  = 1'b0;
            next_index = index - 1'b1;
        end else if (!element_down(element) && index != last_index) begin
            next_step  = 1'b0;
            next_index = index + 1'b1;
        end else if (element != 3'd5) begin
            next_step    = 1'b0;
            next_element = element + 1'b1;
            next_index   = element_down(element + 1'b1) ? last_index : '0;
        end else if (!inverse) begin
            next_step    = 1'b0;
            next_inverse = 1'b1;
            next_element = 3'd0;
            next_index   = '0;
        end else begin
            next_running  = 1'b0;
            next_finished = 1'b1;
        end
    end

    // Operation decode
    logic                next_read;
    logic                next_value;
    logic [ROW_BITS:0]   next_address;
    logic                next_bit;

    assign next_read    = (next_element == 3'd5) || (next_element != 3'd0 && !next_step);
    assign next_value   = (next_element == 3'd1 || next_element == 3'd3) ? next_step :
                          (next_element == 3'd2 || next_element == 3'd4) ? !next_step :
                          1'b0;
    assign next_address = {first_row + ROW_BITS'(next_index >> 1), next_index[0]};
    assign next_bit     = next_address[1] ^ next_address[0] ^ next_value ^ next_inverse;

    // Registered outputs
    logic [WIDTH-1:0] expected;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running  <= 1'b0;
            finished <= 1'b0;
            inverse  <= 1'b0;
            element  <= '0;
            step     <= 1'b0;
            index    <= '0;
            re       <= 1'b0;
            we       <= 1'b0;
            ra       <= '0;
            wa       <= '0;
            d        <= '0;
            expected <= '0;
        end else begin
            running  <= next_running;
            finished <= next_finished;
            inverse  <= next_inverse;
            element  <= next_element;
            step     <= next_step;
            index    <= next_index;

            re <= next_running && next_read;
            we <= next_running && !next_read;
            if (next_running && next_read) begin
                ra       <= next_address;
                expected <= {WIDTH{next_bit}};
            end
            if (next_running && !next_read) begin
                wa <= next_address;
                d  <= {WIDTH{next_bit}};
            end
        end
    end

    // -----------------------------------------------------------------------
    // Read check (rising edge)
    // -----------------------------------------------------------------------

    // The macro captures a read on one rising edge and its Q is valid before
    // the next, so the read is tracked through two rising-edge stages.
    logic                capture_valid;
    logic [WIDTH-1:0]    capture_expected;
    logic [ROW_BITS:0]   capture_address;
    logic                sample_valid;
    logic [WIDTH-1:0]    sample_expected;
    logic [ROW_BITS:0]   sample_address;
    logic [WIDTH-1:0]    sample_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            capture_valid    <= 1'b0;
            capture_expected <= '0;
            capture_address  <= '0;
            sample_valid     <= 1'b0;
            sample_expected  <= '0;
            sample_address   <= '0;
            sample_q         <= '0;
        end else begin
            capture_valid <= re;
            if (re) begin
                capture_expected <= expected;
                capture_address  <= ra;
            end
            sample_valid <= capture_valid;
            if (capture_valid) begin
                sample_expected <= capture_expected;
                sample_address  <= capture_address;
                sample_q        <= q;
            end
        end
    end

    // -----------------------------------------------------------------------
    // Result (falling edge)
    // -----------------------------------------------------------------------

    logic mismatch;
    logic error_seen;

    // Case inequality, so that an unknown Q counts as a miss in simulation;
    // synthesis treats it as plain inequality.
    assign mismatch = sample_valid && (sample_q !== sample_expected);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_seen  <= 1'b0;
            error_count <= '0;
            fail_addr   <= '0;
            done        <= 1'b0;
        end else begin
            if (mismatch) begin
                error_seen <= 1'b1;
                if (error_count != 8'hff)
                    error_count <= error_count + 1'b1;
                if (!error_seen)
                    fail_addr <= sample_address;
            end
            if (finished && !capture_valid && !sample_valid)
                done <= 1'b1;
        end
    end

    assign pass = done && !error_seen;

endmodule

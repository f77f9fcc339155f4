// ---------------------------------------------------------------------------
// sacrbl_model.sv    behavioural model of the sacrbl register file
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// Units: V, mV, ns, uA and fF, so that I_CELL_UA * t_ns / C_RBL_FF is in
// volts. Bitline levels count down from the precharge level V_PRE, which is
// the same on both lines of a pair, so it drops out of every difference.
// The defaults are the model bench's figures at tt on the extracted slice;
// the bench sets every parameter from its own corner.
module sacrbl_model #(
    parameter real VDD          = 1.80,
    parameter real I_CELL_UA    = 76.7,
    parameter real C_RBL_FF     = 33.4,
    parameter real DV_ZERO_MV   = 34.7,
    parameter real DV_REF_MV    = 192.1,
    parameter real K_COUPLE     = 0.092,
    parameter real T_WL_NS      = 0.500,
    parameter real T_WLOFF_NS   = 0.828,
    parameter real T_SAE_NS     = 0.923,
    parameter real TAU_NS       = 0.070,
    parameter real T_Q_RISE_NS  = 0.908,
    parameter real T_Q_FALL_NS  = 0.844,
    parameter real SIGMA_OS_MV  = 4.7,
    parameter int  SEED         = 1
) (
    input  logic        CLK,
    input  logic        RE,
    input  logic        WE,
    input  logic [5:0]  RA,
    input  logic [5:0]  WA,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    localparam int BITS  = 16;
    localparam int WORDS = 64;

    // -----------------------------------------------------------------------
    // Array and sense-amplifier offsets
    // -----------------------------------------------------------------------

    logic [BITS-1:0] words [WORDS];
    real             offset_mv [BITS];

    // One input offset per column pair, drawn once. $dist_normal works in
    // integers, so the draw is in microvolts.
    initial begin : draw_offsets
        int seed;
        seed = SEED;
        for (int b = 0; b < BITS; b++)
            offset_mv[b] = $itor($dist_normal(seed, 0, $rtoi(SIGMA_OS_MV * 1000.0))) / 1000.0;
        for (int w = 0; w < WORDS; w++)
            words[w] = 'x;
        Q = 'x;
    end

    // -----------------------------------------------------------------------
    // Bitline equations
    // -----------------------------------------------------------------------

    // Read-1 fall: the cell current flows from the wordline's rise until it
    // falls, or until SAE if that comes first.
    function automatic real read_one_fall_v();
        real window_ns;
        window_ns = ((T_WLOFF_NS < T_SAE_NS) ? T_WLOFF_NS : T_SAE_NS) - T_WL_NS;
        if (window_ns < 0.0)
            window_ns = 0.0;
        return I_CELL_UA * window_ns / C_RBL_FF;
    endfunction

    // Drops below V_PRE at SAE, in volts
    function automatic real bitline_drop_v(input logic stored);
        real fall;
        fall = stored ? read_one_fall_v() : DV_ZERO_MV / 1000.0;
        return (fall > VDD) ? VDD : fall;
    endfunction

    function automatic real reference_drop_v(input real bitline_drop);
        return DV_REF_MV / 1000.0 + K_COUPLE * bitline_drop;
    endfunction

    // StrongARM regeneration from the difference at its inputs
    function automatic real decision_ns(input real difference_v);
        real magnitude;
        magnitude = (difference_v < 0.0) ? -difference_v : difference_v;
        if (magnitude < 1.0e-6)
            magnitude = 1.0e-6;
        return TAU_NS * $ln(VDD / magnitude);
    endfunction

    // -----------------------------------------------------------------------
    // Read and write
    // -----------------------------------------------------------------------

    // Figures of the last read, per bit, for benches
    real       read_dv_mv   [BITS];
    real       read_access_ns [BITS];
    logic      read_stored  [BITS];
    logic      read_valid;
    realtime   read_edge;

    logic [5:0]      write_address;
    logic [BITS-1:0] write_data;
    logic            write_pending;

    always @(posedge CLK) begin : cycle
        logic [5:0]      read_address;
        logic [BITS-1:0] stored;
        logic            same_word;

        read_valid    = 1'b0;
        write_pending = 1'b0;
        read_edge     = $realtime;

        // write captured at the edge, done after the sense decision
        if (WE === 1'b1) begin
            write_address = WA;
            write_data    = D;
            write_pending = 1'b1;
        end else if (WE !== 1'b0) begin
            for (int w = 0; w < WORDS; w++)
                words[w] = 'x;
        end

        if (RE === 1'b1) begin
            read_address = RA;
            same_word    = write_pending && (WA === RA);
            stored       = ($isunknown(RA) || same_word) ? 'x : words[RA];
            for (int b = 0; b < BITS; b++)
                sense(b, stored[b], read_address[0]);
            read_valid = 1'b1;
        end else if (RE !== 1'b0) begin
            Q <= 'x;
        end

        if (write_pending) begin
            #(T_SAE_NS);
            if ($isunknown(write_address))
                for (int w = 0; w < WORDS; w++)
                    words[w] = 'x;
            else
                words[write_address] = write_data;
        end
    end

    // One column pair: read bitline and reference at SAE, the decision
    // with this pair's offset, and Q after the regeneration.
    task automatic sense(input int b, input logic stored, input logic side);
        real  drop_read;
        real  drop_reference;
        real  left_minus_right;
        logic decided;
        real  access;

        if (stored === 1'bx || stored === 1'bz) begin
            Q[b] <= #(T_SAE_NS) 1'bx;
            read_stored[b] = 1'bx;
            return;
        end

        drop_read      = bitline_drop_v(stored);
        drop_reference = reference_drop_v(drop_read);

        // The latch reads 1 when the read bitline lies below the reference.
        // The offset adds to the left input.
        if (side == 1'b0)
            left_minus_right = drop_reference - drop_read + offset_mv[b] / 1000.0;
        else
            left_minus_right = drop_read - drop_reference + offset_mv[b] / 1000.0;
        decided = (side == 1'b0) ? (left_minus_right < 0.0) : (left_minus_right > 0.0);

        access = T_SAE_NS + decision_ns(left_minus_right) + (decided ? T_Q_RISE_NS : T_Q_FALL_NS);

        read_stored[b]    = stored;
        read_dv_mv[b]     = (stored ? drop_read - drop_reference : drop_reference - drop_read) * 1000.0;
        read_access_ns[b] = access;
        Q[b] <= #(access) decided;
    endtask

endmodule

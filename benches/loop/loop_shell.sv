// Bench shell that presets the logic's registers and then closes the loop on ckr.
`timescale 1ns/1ps

module loop_shell #(
    parameter int COARSE = 64,
    parameter int FINE = 256,
    parameter int TAPS = 640,                 // 1/16 tap
    parameter int FINE_GAIN = 5120,           // 2^-16 tap per code per cycle, every segment
    parameter int FINE_GAIN0 = -1,            // segment gains, -1 takes FINE_GAIN
    parameter int FINE_GAIN1 = -1,
    parameter int FINE_GAIN2 = -1,
    parameter int FINE_GAIN3 = -1,
    parameter int STEP_UP = 3200,             // 1/16 code
    parameter int STEP_DOWN = 3200,           // 1/16 code
    parameter int TRACKER = 1,
    parameter int START_TRACK = 0,            // 1 starts in the track gear, else in the acquire gear
    parameter int RATIO20 = 1,
    parameter int SETUP_CYCLES = 104,        // setup clock cycles before the logic moves to ckr
    parameter int LOG_CYCLES = 200,
    parameter int DONE_CYCLES = 0             // logged cycles of lock in a row that raise done, 0 never
) (
    input  logic        rst_n,
    input  logic        setup_clock,
    input  logic        ckr,
    input  logic        ck4,
    input  logic [31:0] tdc_q_high,            // q63 ... q32
    input  logic [31:0] tdc_q_low,             // q31 ... q0
    input  logic        tdc_up,
    input  logic        tdc_dn,
    output logic [6:0]  coarse,
    output logic [8:0]  fine,
    output logic        tdc_mode,
    output logic        sel5,
    output logic        lock,
    output logic        done
);

    // No statement here waits on a delay. d_cosim cannot step Icarus back when ngspice rejects a time step,
    // so every event must come from the analog side. The TDC code arrives as two 32-bit ports because the
    // Icarus shim sets only the first 32 bits of a wider port.
    wire [63:0] tdc_q = {tdc_q_high, tdc_q_low};

    localparam logic [15:0] CTRL_PRESET = 16'h0004 | (RATIO20 ? 16'h0002 : 16'h0000) | (TRACKER ? 16'h0008 : 16'h0000)
                                          | (START_TRACK ? 16'h0010 : 16'h0000);
    localparam logic [15:0] CTRL_RUN = CTRL_PRESET | 16'h0001;
    localparam int GAIN0 = FINE_GAIN0 < 0 ? FINE_GAIN : FINE_GAIN0;
    localparam int GAIN1 = FINE_GAIN1 < 0 ? FINE_GAIN : FINE_GAIN1;
    localparam int GAIN2 = FINE_GAIN2 < 0 ? FINE_GAIN : FINE_GAIN2;
    localparam int GAIN3 = FINE_GAIN3 < 0 ? FINE_GAIN : FINE_GAIN3;

    logic        on_ckr = 0;
    logic        released = 0;
    logic [6:0]  logic_coarse;
    logic [8:0]  logic_fine;
    logic        reg_we = 0;
    logic [4:0]  reg_addr = 0;
    logic [15:0] reg_wdata = 0;
    logic [15:0] reg_rdata;                   // unread, the cycle log takes the codes from the outputs
    wire         logic_clock = on_ckr ? ckr : setup_clock;

    baftune_logic logic_core (
        .ckr(logic_clock), .rst_n(rst_n), .ck4(ck4), .tdc_q(tdc_q), .tdc_up(tdc_up), .tdc_dn(tdc_dn),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .coarse(logic_coarse), .fine(logic_fine), .tdc_mode(tdc_mode), .sel5(sel5), .lock(lock)
    );

    // The DACs see the preset codes from time zero, so the operating point already holds the settled bias
    // and DAC outputs. The logic takes over once its own codes are the presets.
    assign coarse = released ? logic_coarse : 7'(COARSE);
    assign fine = released ? logic_fine : 9'(FINE);

    // PRESET WRITES
    // Writes change on the falling edge, so they are stable at the logic's rising edge. The fine gains and
    // the taps go first, because their reciprocals take five divisions of 18 cycles on the logic's engine.
    int step = 0;

    initial if (SETUP_CYCLES < 104) $fatal(1, "loop_shell: SETUP_CYCLES %0d leaves the gain reciprocals unfinished",
                                         SETUP_CYCLES);

    always @(negedge setup_clock) if (rst_n === 1'b1 && !on_ckr) begin
        reg_we = 1;
        case (step)
            4: begin reg_addr = 5'd4; reg_wdata = 16'(GAIN0); end
            5: begin reg_addr = 5'd5; reg_wdata = 16'(GAIN1); end
            6: begin reg_addr = 5'd6; reg_wdata = 16'(GAIN2); end
            7: begin reg_addr = 5'd7; reg_wdata = 16'(GAIN3); end
            8: begin reg_addr = 5'd3; reg_wdata = 16'(TAPS); end
            9: begin reg_addr = 5'd1; reg_wdata = 16'(COARSE); end
            10: begin reg_addr = 5'd2; reg_wdata = 16'(FINE); end
            11: begin reg_addr = 5'd8; reg_wdata = 16'(STEP_UP); end
            12: begin reg_addr = 5'd9; reg_wdata = 16'(STEP_DOWN); end
            13: begin reg_addr = 5'd0; reg_wdata = CTRL_PRESET; end
            default: reg_we = 0;
        endcase
        step = step + 1;
        if (step == 16) released = 1;

        // the first ckr edge writes run, so the loop starts with the first reference edge
        if (step == SETUP_CYCLES) begin
            on_ckr = 1;
            reg_we = 1;
            reg_addr = 5'd0;
            reg_wdata = CTRL_RUN;
        end
    end

    // CYCLE LOG
    int log_file;
    int cycle = 0;
    int ones;
    int held = 0;
    logic up_sample, dn_sample;

    initial log_file = $fopen("loop_cycles.log", "w");
    initial done = 1'b0;

    always @(posedge ckr) if (on_ckr) begin
        ones = $countones(tdc_q);
        up_sample = tdc_up;
        dn_sample = tdc_dn;
    end

    always @(negedge ckr) if (on_ckr) begin
        reg_we = 0;
        if (cycle < LOG_CYCLES) begin
            $fdisplay(log_file, "%0d %.3f %0d %0d %0d %0d %0d %0d %0d", cycle, $realtime, ones, up_sample, dn_sample,
                      fine, coarse, lock, logic_core.state);
            $fflush(log_file);
        end
        cycle = cycle + 1;

        // done rises with the cycle's own log line already written, so a deck that stops on it keeps
        // every logged cycle
        held = lock === 1'b1 ? held + 1 : 0;
        if (DONE_CYCLES > 0 && held >= DONE_CYCLES) done = 1'b1;
    end

endmodule

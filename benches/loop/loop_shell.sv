// Bench shell that presets the logic's registers and then closes the loop on ckr.
`timescale 1ns/1ps

module loop_shell #(
    parameter int COARSE = 64,
    parameter int FINE = 256,
    parameter int TAPS = 640,                 // 1/16 tap
    parameter int GAINS = 16'h0006,
    parameter int RATIO20 = 1,
    parameter int SETUP_CYCLES = 40,         // setup clock cycles before the logic moves to ckr
    parameter int LOG_CYCLES = 200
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
    output logic        lock
);

    // No statement here waits on a delay. d_cosim cannot step Icarus back when ngspice rejects a time step,
    // so every event must come from the analog side. The TDC code arrives as two 32-bit ports because the
    // Icarus shim sets only the first 32 bits of a wider port.
    wire [63:0] tdc_q = {tdc_q_high, tdc_q_low};

    localparam logic [15:0] CTRL_HOLD = 16'h0004 | (RATIO20 ? 16'h0002 : 16'h0000);
    localparam logic [15:0] CTRL_RUN = 16'h0001 | (RATIO20 ? 16'h0002 : 16'h0000);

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
    // Writes change on the falling edge, so they are stable at the logic's rising edge.
    int step = 0;

    always @(negedge setup_clock) if (rst_n === 1'b1 && !on_ckr) begin
        reg_we = 1;
        case (step)
            4: begin reg_addr = 5'd1; reg_wdata = 16'(COARSE); end
            5: begin reg_addr = 5'd2; reg_wdata = 16'(FINE); end
            6: begin reg_addr = 5'd3; reg_wdata = 16'(TAPS); end
            7: begin reg_addr = 5'd4; reg_wdata = 16'(GAINS); end
            8: begin reg_addr = 5'd0; reg_wdata = CTRL_HOLD; end
            default: reg_we = 0;
        endcase
        step = step + 1;
        if (step == 12) released = 1;

        // the first ckr edge writes run, so the hold ends with the first reference edge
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
    logic up_sample, dn_sample;

    initial log_file = $fopen("loop_cycles.log", "w");

    always @(posedge ckr) if (on_ckr) begin
        ones = $countones(tdc_q);
        up_sample = tdc_up;
        dn_sample = tdc_dn;
    end

    always @(negedge ckr) if (on_ckr) begin
        reg_we = 0;
        if (cycle < LOG_CYCLES) begin
            $fdisplay(log_file, "%0d %.3f %0d %0d %0d %0d %0d %0d", cycle, $realtime, ones, up_sample, dn_sample,
                      fine, coarse, lock);
            $fflush(log_file);
        end
        cycle = cycle + 1;
    end

endmodule

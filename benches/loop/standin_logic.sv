// Minimal PI loop with the register map of baftune_logic, used until rtl/ holds the logic.
`timescale 1ns/1ps

module baftune_logic (
    input  logic        ckr,
    input  logic        rst_n,
    input  logic        ck4,
    input  logic [63:0] tdc_q,
    input  logic        tdc_up,
    input  logic        tdc_dn,
    input  logic        reg_we,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [6:0]  coarse,
    output logic [8:0]  fine,
    output logic        tdc_mode,
    output logic        sel5,
    output logic        lock
);

    // REGISTERS
    logic [15:0] ctrl, coarse_preset, fine_preset, taps_per_period, gains, thresholds;
    always_ff @(posedge ckr or negedge rst_n)
        if (!rst_n) begin
            ctrl <= 16'h0006;
            coarse_preset <= 16'd64;
            fine_preset <= 16'd256;
            taps_per_period <= 16'd640;
            gains <= 16'h0016;
            thresholds <= {8'd38, 8'd10};
        end else if (reg_we)
            case (reg_addr)
                5'd0: ctrl <= reg_wdata;
                5'd1: coarse_preset <= reg_wdata;
                5'd2: fine_preset <= reg_wdata;
                5'd3: taps_per_period <= reg_wdata;
                5'd4: gains <= reg_wdata;
                5'd5: thresholds <= reg_wdata;
                default: ;
            endcase

    // TDC COUNT
    logic [6:0] count;
    always_comb begin
        count = 0;
        for (int k = 0; k < 64; k++) count += tdc_q[k];
    end

    logic signed [15:0] error_q8;           // 1/256 period
    logic               saturated;
    always_ff @(posedge ckr or negedge rst_n)
        if (!rst_n) begin
            error_q8 <= 0;
            saturated <= 0;
        end else begin
            saturated <= (count == 64 && tdc_dn) || (count == 0 && tdc_up);
            error_q8 <= ($signed({9'd0, count}) - 16'sd32) * 16'sd4096 / $signed({4'd0, taps_per_period[11:0]});
        end

    // LOOP FILTER
    logic        running;
    logic signed [31:0] integral;          // 1/256 fine LSB
    logic signed [31:0] proportional, code;
    assign running = ctrl[0] && !ctrl[2];
    assign proportional = (32'(error_q8) <<< gains[3:0]) >>> 8;
    assign code = (integral >>> 8) + proportional;

    always_ff @(posedge ckr or negedge rst_n)
        if (!rst_n) begin
            integral <= 32'd256 <<< 8;
            fine <= 9'd256;
            coarse <= 7'd64;
        end else if (!running) begin
            integral <= 32'(fine_preset[8:0]) <<< 8;
            fine <= fine_preset[8:0];
            coarse <= coarse_preset[6:0];
        end else begin
            integral <= integral + (32'(error_q8) <<< gains[7:4]);
            fine <= code < 0 ? 9'd0 : code > 511 ? 9'd511 : code[8:0];
        end

    // LOCK
    logic [4:0] quiet_cycles, loud_cycles;
    logic [1:0] saturations;
    logic [15:0] magnitude;
    assign magnitude = error_q8 < 0 ? -error_q8 : error_q8;

    always_ff @(posedge ckr or negedge rst_n)
        if (!rst_n) begin
            quiet_cycles <= 0;
            loud_cycles <= 0;
            saturations <= 0;
            lock <= 0;
        end else if (!running) begin
            quiet_cycles <= 0;
            lock <= 0;
        end else begin
            quiet_cycles <= magnitude < thresholds[7:0] ? (quiet_cycles == 31 ? quiet_cycles : quiet_cycles + 1) : 0;
            loud_cycles <= magnitude > thresholds[15:8] ? (loud_cycles == 31 ? loud_cycles : loud_cycles + 1) : 0;
            saturations <= saturated ? (saturations == 3 ? saturations : saturations + 1) : 0;
            if (!lock && quiet_cycles >= 15 && magnitude < thresholds[7:0]) lock <= 1;
            else if (lock && (loud_cycles >= 3 || saturations >= 1 && saturated)) lock <= 0;
        end

    // READ BACK
    always_comb
        case (reg_addr)
            5'd0: reg_rdata = ctrl;
            5'd1: reg_rdata = coarse_preset;
            5'd2: reg_rdata = fine_preset;
            5'd3: reg_rdata = taps_per_period;
            5'd4: reg_rdata = gains;
            5'd5: reg_rdata = thresholds;
            5'd8: reg_rdata = {14'd0, saturated, lock};
            5'd9: reg_rdata = {9'd0, coarse};
            5'd10: reg_rdata = {7'd0, fine};
            5'd11: reg_rdata = error_q8;
            default: reg_rdata = 16'd0;
        endcase

    assign tdc_mode = ctrl[3];
    assign sel5 = ctrl[1];

endmodule

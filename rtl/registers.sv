// ============================================================================
// registers.sv  Register block on the reference-domain bus
// ============================================================================

module registers (
    input  logic        reference,
    input  logic        reset_n,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        write,
    input  logic [2:0]  band_in_use,
    input  logic [3:0]  trim_in_use,
    input  logic [7:0]  status,
    input  logic [7:0]  count,
    input  logic [3:0]  window_flags,
    output logic        start,
    output logic        relock,
    output logic        band_override,
    output logic        trim_override,
    output logic [2:0]  band_value,
    output logic [3:0]  trim_value,
    output logic [1:0]  amplitude,
    output logic [1:0]  pump,
    output logic [29:0] word,
    output logic [3:0]  mode,
    output logic [7:0]  rdata
);

    localparam logic [3:0] CONTROL   = 4'd0;
    localparam logic [3:0] BAND      = 4'd1;
    localparam logic [3:0] TRIM      = 4'd2;
    localparam logic [3:0] AMPLITUDE = 4'd3;
    localparam logic [3:0] PUMP      = 4'd4;
    localparam logic [3:0] STATUS    = 4'd5;
    localparam logic [3:0] COUNT     = 4'd6;
    localparam logic [3:0] INTEGER   = 4'd8;
    localparam logic [3:0] FRACTION0 = 4'd9;
    localparam logic [3:0] FRACTION1 = 4'd10;
    localparam logic [3:0] FRACTION2 = 4'd11;
    localparam logic [3:0] MODE      = 4'd12;
    localparam logic [3:0] WINDOW    = 4'd13;

    localparam logic [7:0] IDENTITY  = 8'h32;
    localparam logic [5:0] INTEGER_RESET = 6'd16;

    logic [5:0]  staged_integer;
    logic [23:0] staged_fraction;
    logic [3:0]  staged_mode;

    // Writes
    // A MODE write takes INT, FRAC and MODE into the operating word at once,
    // so a three-byte FRAC never runs half written, and restarts as START.
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            start           <= 1'b0;
            relock          <= 1'b0;
            band_override   <= 1'b0;
            trim_override   <= 1'b0;
            band_value      <= 3'd4;
            trim_value      <= 4'd15;
            amplitude       <= 2'd2;
            pump            <= 2'd1;
            staged_integer  <= INTEGER_RESET;
            staged_fraction <= '0;
            staged_mode     <= '0;
            word            <= {INTEGER_RESET, 24'd0};
            mode            <= '0;
        end else begin
            start <= write && ((addr == CONTROL && wdata[0]) || addr == MODE);
            if (write) begin
                case (addr)
                    CONTROL: begin
                        relock        <= wdata[1];
                        band_override <= wdata[2];
                        trim_override <= wdata[3];
                    end
                    BAND:      band_value             <= wdata[2:0];
                    TRIM:      trim_value             <= wdata[3:0];
                    AMPLITUDE: amplitude              <= wdata[1:0];
                    PUMP:      pump                   <= wdata[1:0];
                    INTEGER:   staged_integer         <= wdata[5:0];
                    FRACTION0: staged_fraction[7:0]   <= wdata;
                    FRACTION1: staged_fraction[15:8]  <= wdata;
                    FRACTION2: staged_fraction[23:16] <= wdata;
                    MODE: begin
                        staged_mode <= wdata[3:0];
                        word        <= {staged_integer, staged_fraction};
                        mode        <= wdata[3:0];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Reads, one cycle after the address
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n)
            rdata <= '0;
        else begin
            case (addr)
                CONTROL:   rdata <= {4'd0, trim_override, band_override, relock, 1'b0};
                BAND:      rdata <= {5'd0, band_in_use};
                TRIM:      rdata <= {4'd0, trim_in_use};
                AMPLITUDE: rdata <= {6'd0, amplitude};
                PUMP:      rdata <= {6'd0, pump};
                STATUS:    rdata <= status;
                COUNT:     rdata <= count;
                INTEGER:   rdata <= {2'd0, staged_integer};
                FRACTION0: rdata <= staged_fraction[7:0];
                FRACTION1: rdata <= staged_fraction[15:8];
                FRACTION2: rdata <= staged_fraction[23:16];
                MODE:      rdata <= {4'd0, staged_mode};
                WINDOW:    rdata <= {4'd0, window_flags};
                default:   rdata <= IDENTITY;
            endcase
        end
    end

endmodule

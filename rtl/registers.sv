// ============================================================================
// registers.sv  Register block on the reference-domain bus
// ============================================================================

module registers (
    input  logic       reference,
    input  logic       reset_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       write,
    input  logic [2:0] band_in_use,
    input  logic [3:0] trim_in_use,
    input  logic [7:0] status,
    input  logic [7:0] count,
    output logic       start,
    output logic       relock,
    output logic       band_override,
    output logic       trim_override,
    output logic [2:0] band_value,
    output logic [3:0] trim_value,
    output logic [1:0] amplitude,
    output logic [1:0] pump,
    output logic [7:0] rdata
);

    localparam logic [2:0] CONTROL   = 3'd0;
    localparam logic [2:0] BAND      = 3'd1;
    localparam logic [2:0] TRIM      = 3'd2;
    localparam logic [2:0] AMPLITUDE = 3'd3;
    localparam logic [2:0] PUMP      = 3'd4;
    localparam logic [2:0] STATUS    = 3'd5;
    localparam logic [2:0] COUNT     = 3'd6;
    localparam logic [2:0] ID        = 3'd7;

    localparam logic [7:0] IDENTITY  = 8'h32;

    // Writes
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            start         <= 1'b0;
            relock        <= 1'b0;
            band_override <= 1'b0;
            trim_override <= 1'b0;
            band_value    <= 3'd4;
            trim_value    <= 4'd15;
            amplitude     <= 2'd2;
            pump          <= 2'd1;
        end else begin
            start <= write && addr == CONTROL && wdata[0];
            if (write) begin
                case (addr)
                    CONTROL: begin
                        relock        <= wdata[1];
                        band_override <= wdata[2];
                        trim_override <= wdata[3];
                    end
                    BAND:      band_value <= wdata[2:0];
                    TRIM:      trim_value <= wdata[3:0];
                    AMPLITUDE: amplitude  <= wdata[1:0];
                    PUMP:      pump       <= wdata[1:0];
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
                default:   rdata <= IDENTITY;
            endcase
        end
    end

endmodule

// Register block of the PLL control logic.
module ctrl_registers #(
  parameter int RESET_CHANNEL = 0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_sel,
  input  logic       reg_write,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       calibrating,
  input  logic       lock_lost_event,
  input  logic       droop_event,
  input  logic [4:0] band,
  input  logic [4:0] icp,
  output logic [3:0] channel,
  output logic       channel_write,  // valid channel, starts a calibration
  output logic       relock_en,
  output logic       band_force,
  output logic       icp_force,
  output logic       droop_en,
  output logic [4:0] band_force_value,
  output logic [4:0] icp_force_value
);

  localparam logic [3:0] ADDR_CHANNEL     = 4'd0;
  localparam logic [3:0] ADDR_CONTROL     = 4'd1;
  localparam logic [3:0] ADDR_STATUS      = 4'd2;
  localparam logic [3:0] ADDR_BAND        = 4'd3;
  localparam logic [3:0] ADDR_ICP         = 4'd4;
  localparam logic [3:0] ADDR_BAND_FORCE  = 4'd5;
  localparam logic [3:0] ADDR_ICP_FORCE   = 4'd6;
  localparam logic [3:0] ADDR_DROOP_COUNT = 4'd7;
  localparam logic [7:0] CHANNEL_MAX      = 8'd10;

  logic write, read;
  logic channel_error_write;
  logic lock_lost, channel_error, droop_seen;
  logic [7:0] droop_count;
  logic [7:0] read_value;

  assign write               = reg_sel && reg_write;
  assign read                = reg_sel && !reg_write;
  assign channel_write       = write && reg_addr == ADDR_CHANNEL && reg_wdata <= CHANNEL_MAX;
  assign channel_error_write = write && reg_addr == ADDR_CHANNEL && reg_wdata > CHANNEL_MAX;

  // WRITABLE FIELDS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      channel          <= 4'(RESET_CHANNEL);
      relock_en        <= 1'b0;
      band_force       <= 1'b0;
      icp_force        <= 1'b0;
      droop_en         <= 1'b0;
      band_force_value <= '0;
      icp_force_value  <= '0;
    end else if (write) begin
      case (reg_addr)
        ADDR_CHANNEL:    if (channel_write) channel <= reg_wdata[3:0];
        ADDR_CONTROL:    {droop_en, icp_force, band_force, relock_en} <= reg_wdata[3:0];
        ADDR_BAND_FORCE: band_force_value <= reg_wdata[4:0];
        ADDR_ICP_FORCE:  icp_force_value <= reg_wdata[4:0];
        default: ;
      endcase
    end
  end

  // STICKY STATUS
  // A new event wins over a write-one-to-clear in the same cycle, so no event is lost.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_lost     <= 1'b0;
      channel_error <= 1'b0;
      droop_seen    <= 1'b0;
    end else begin
      if (lock_lost_event)
        lock_lost <= 1'b1;
      else if (write && reg_addr == ADDR_STATUS && reg_wdata[2])
        lock_lost <= 1'b0;

      if (channel_error_write)
        channel_error <= 1'b1;
      else if (write && reg_addr == ADDR_STATUS && reg_wdata[4])
        channel_error <= 1'b0;

      if (droop_event)
        droop_seen <= 1'b1;
      else if (write && reg_addr == ADDR_STATUS && reg_wdata[5])
        droop_seen <= 1'b0;
    end
  end

  // DROOP EVENT COUNT
  // Any write clears the count, and an event in the same cycle is counted from zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      droop_count <= '0;
    else if (write && reg_addr == ADDR_DROOP_COUNT)
      droop_count <= {7'b0, droop_event};
    else if (droop_event && droop_count != 8'hff)
      droop_count <= droop_count + 1'b1;
  end

  // READ DATA
  always_comb begin
    case (reg_addr)
      ADDR_CHANNEL:     read_value = {4'b0, channel};
      ADDR_CONTROL:     read_value = {4'b0, droop_en, icp_force, band_force, relock_en};
      ADDR_STATUS:      read_value = {2'b0, droop_seen, channel_error, calibrating, lock_lost,
                                      cal_fail, locked};
      ADDR_BAND:        read_value = {3'b0, band};
      ADDR_ICP:         read_value = {3'b0, icp};
      ADDR_BAND_FORCE:  read_value = {3'b0, band_force_value};
      ADDR_ICP_FORCE:   read_value = {3'b0, icp_force_value};
      ADDR_DROOP_COUNT: read_value = droop_count;
      default:          read_value = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read ? read_value : '0;
  end

endmodule

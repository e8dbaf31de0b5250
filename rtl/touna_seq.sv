// Wake-up sequencer of the regulator: bias, soft-start ramp, reference handover, ready and power-good.
module touna_seq #(
  parameter int BIAS_SETTLE = 8,
  parameter int RAMP_CYCLES = 150,
  parameter int READY_DELAY = 100
) (
  input  logic clk,
  input  logic pd,
  input  logic bias_ok,
  input  logic uv_ok,
  input  logic out_ok,
  output logic bias_en,
  output logic ramp_en,
  output logic handover,
  output logic ready,
  output logic pgood
);

  localparam int LONGEST = (RAMP_CYCLES > READY_DELAY) ? RAMP_CYCLES : READY_DELAY;
  localparam int WIDTH = $clog2(LONGEST + 1);
  // the ON count stops at READY_DELAY, and READY may rise from its last cycle on
  localparam int READY_LAST = (READY_DELAY > 0) ? READY_DELAY - 1 : 0;

  typedef enum logic [1:0] {
    BIAS = 2'd0,
    RAMP = 2'd1,
    ON   = 2'd2
  } state_t;

  logic [1:0] release_sync;
  logic [1:0] bias_ok_sync;
  logic [1:0] uv_ok_sync;
  logic [1:0] out_ok_sync;
  logic bias_good;
  logic supply_good;
  logic output_good;
  state_t state;
  logic [WIDTH-1:0] count;

  // OFF is the reset state, held until the release reaches the second flop.
  assign bias_en = release_sync[1];
  assign bias_good = bias_ok_sync[1];
  assign supply_good = uv_ok_sync[1];
  assign output_good = out_ok_sync[1];

  // Power-down release
  always_ff @(posedge clk or posedge pd) begin
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};
  end

  // Analog decision synchronisers
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      bias_ok_sync <= 2'b00;
      uv_ok_sync   <= 2'b00;
      out_ok_sync  <= 2'b00;
    end else begin
      bias_ok_sync <= {bias_ok_sync[0], bias_ok};
      uv_ok_sync   <= {uv_ok_sync[0], uv_ok};
      out_ok_sync  <= {out_ok_sync[0], out_ok};
    end
  end

  // Sequence
  // A lockout in RAMP or ON only holds READY and PGOOD low; only a loss of the bias restarts.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      state    <= BIAS;
      count    <= '0;
      ramp_en  <= 1'b0;
      handover <= 1'b0;
      ready    <= 1'b0;
      pgood    <= 1'b0;
    end else if (bias_en) begin
      case (state)
        BIAS: begin
          if (!bias_good || !supply_good) begin
            count <= '0;
          end else if (count == WIDTH'(BIAS_SETTLE - 1)) begin
            state   <= RAMP;
            count   <= '0;
            ramp_en <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end
        RAMP, ON: begin
          if (!bias_good) begin
            state    <= BIAS;
            count    <= '0;
            ramp_en  <= 1'b0;
            handover <= 1'b0;
            ready    <= 1'b0;
            pgood    <= 1'b0;
          end else if (state == RAMP) begin
            if (count == WIDTH'(RAMP_CYCLES - 1)) begin
              state    <= ON;
              count    <= '0;
              handover <= 1'b1;
              ready    <= (READY_DELAY == 0) && supply_good;
              pgood    <= output_good && supply_good;
            end else begin
              count <= count + 1'b1;
            end
          end else begin
            if (count != WIDTH'(READY_DELAY)) count <= count + 1'b1;
            ready <= (count >= WIDTH'(READY_LAST)) && supply_good;
            pgood <= output_good && supply_good;
          end
        end
        default: state <= BIAS;
      endcase
    end
  end

endmodule

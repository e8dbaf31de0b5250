// Wake-up sequencer of the regulator: bias, soft-start ramp, reference handover and ready.
module touna_seq #(
  parameter int BIAS_SETTLE = 8,
  parameter int RAMP_CYCLES = 150,
  parameter int READY_DELAY = 100
) (
  input  logic clk,
  input  logic pd,
  input  logic bias_ok,
  output logic bias_en,
  output logic ramp_en,
  output logic handover,
  output logic ready
);

  localparam int LONGEST = (RAMP_CYCLES > READY_DELAY) ? RAMP_CYCLES : READY_DELAY;
  localparam int WIDTH = $clog2(LONGEST + 1);

  typedef enum logic [1:0] {
    BIAS = 2'd0,
    RAMP = 2'd1,
    ON   = 2'd2
  } state_t;

  logic [1:0] release_sync;
  logic [1:0] bias_ok_sync;
  logic bias_good;
  state_t state;
  logic [WIDTH-1:0] count;

  // OFF is the reset state, held until the release reaches the second flop.
  assign bias_en = release_sync[1];
  assign bias_good = bias_ok_sync[1];

  // Power-down release
  always_ff @(posedge clk or posedge pd) begin
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};
  end

  // Bias good synchroniser
  always_ff @(posedge clk or posedge pd) begin
    if (pd) bias_ok_sync <= 2'b00;
    else    bias_ok_sync <= {bias_ok_sync[0], bias_ok};
  end

  // Sequence
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      state    <= BIAS;
      count    <= '0;
      ramp_en  <= 1'b0;
      handover <= 1'b0;
      ready    <= 1'b0;
    end else if (bias_en) begin
      case (state)
        BIAS: begin
          if (!bias_good) begin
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
          end else if (state == RAMP) begin
            if (count == WIDTH'(RAMP_CYCLES - 1)) begin
              state    <= ON;
              count    <= '0;
              handover <= 1'b1;
              ready    <= (READY_DELAY == 0);
            end else begin
              count <= count + 1'b1;
            end
          end else if (!ready) begin
            if (count == WIDTH'(READY_DELAY - 1)) ready <= 1'b1;
            else                                  count <= count + 1'b1;
          end
        end
        default: state <= BIAS;
      endcase
    end
  end

endmodule

// Power-up search for the sense delay code of the fesram macro.
module trim_search #(
  parameter int WaitCycles = 2,
  parameter logic [3:0] FirstWord = 4'd0,
  parameter logic [3:0] SecondWord = 4'd15
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  sys_a,
  input  logic [15:0] sys_d,
  input  logic        sys_ce,
  input  logic        sys_we,
  output logic [3:0]  mem_a,
  output logic [15:0] mem_d,
  output logic        mem_ce,
  output logic        mem_we,
  output logic [2:0]  mem_t,
  input  logic [15:0] mem_q,
  output logic        busy,
  output logic        fail,
  output logic [2:0]  code
);

  localparam logic [15:0] Checkerboard = 16'h5555;
  localparam logic [15:0] Inverse = 16'hAAAA;
  localparam int TimerBits = $clog2(WaitCycles + 1);
  localparam logic [TimerBits-1:0] ReadWait = TimerBits'(WaitCycles - 1);

  typedef enum logic [3:0] {
    Enable,
    FirstRise,
    FirstFall,
    SecondSetup,
    SecondRise,
    SecondFall,
    ReadFirst,
    ReadSecond,
    Decide,
    Finish,
    Done
  } step_t;

  // RESET SYNCHRONIZER
  // Assertion is asynchronous and release follows the clock, so the search never starts on a
  // half-released reset.
  logic [1:0] reset_sync;
  logic       search_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign search_rst_n = reset_sync[1];

  // SEARCH SEQUENCER
  step_t                step;
  logic [TimerBits-1:0] timer;     // cycles left before the step acts
  logic [3:0]           search_a;
  logic [15:0]          search_d;
  logic                 search_ce;
  logic                 search_we;
  logic                 first_ok;  // FirstWord read right at this code

  always_ff @(posedge clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      step      <= Enable;
      timer     <= '0;
      search_a  <= FirstWord;
      search_d  <= Checkerboard;
      search_ce <= 1'b0;
      search_we <= 1'b0;
      first_ok  <= 1'b0;
      code      <= 3'd0;
      fail      <= 1'b0;
      busy      <= 1'b1;
    end else if (timer != '0) begin
      timer <= timer - 1'b1;
    end else begin
      case (step)

        // WRITE BOTH WORDS
        Enable: begin
          search_ce <= 1'b1;
          timer     <= ReadWait;
          step      <= FirstRise;
        end
        FirstRise: begin
          search_we <= 1'b1;
          step      <= FirstFall;
        end
        FirstFall: begin
          search_we <= 1'b0;
          timer     <= ReadWait;
          step      <= SecondSetup;
        end
        SecondSetup: begin
          search_a <= SecondWord;
          search_d <= Inverse;
          step     <= SecondRise;
        end
        SecondRise: begin
          search_we <= 1'b1;
          step      <= SecondFall;
        end
        SecondFall: begin
          search_we <= 1'b0;
          timer     <= ReadWait;
          step      <= ReadFirst;
        end

        // READ BOTH WORDS AT THIS CODE
        ReadFirst: begin
          search_a <= FirstWord;
          timer    <= ReadWait;
          step     <= ReadSecond;
        end
        ReadSecond: begin
          first_ok <= mem_q == Checkerboard;
          search_a <= SecondWord;
          timer    <= ReadWait;
          step     <= Decide;
        end

        // KEEP OR STEP THE CODE
        // The code moves here, a whole cycle ahead of the next address edge, because T must not
        // move during a read.
        Decide: begin
          if (first_ok && mem_q == Inverse) begin
            code <= (code == 3'd7) ? code : code + 3'd1;
            step <= Finish;
          end else if (code == 3'd7) begin
            fail <= 1'b1;
            step <= Finish;
          end else begin
            code <= code + 3'd1;
            step <= ReadFirst;
          end
        end

        Finish: begin
          busy <= 1'b0;
          step <= Done;
        end

        default: step <= Done;
      endcase
    end
  end

  // MACRO PINS
  assign mem_a  = busy ? search_a  : sys_a;
  assign mem_d  = busy ? search_d  : sys_d;
  assign mem_ce = busy ? search_ce : sys_ce;
  assign mem_we = busy ? search_we : sys_we;
  assign mem_t  = code;

endmodule

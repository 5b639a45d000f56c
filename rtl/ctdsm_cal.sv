// Start-up gm/C trim of both integrators by interleaved successive-approximation searches, run on clk4x.
`timescale 1ns / 1ps

module ctdsm_cal (
    input  logic       clk4x,
    input  logic       rst_n,
    input  logic       cnt0,
    input  logic       cnt1,
    input  logic       dec,       // 1: gm/C above nominal
    output logic [7:0] code1,
    output logic       half1,
    output logic [7:0] code2,
    output logic       half2,
    output logic       off,
    output logic       rst1,
    output logic       cal1,
    output logic       park1,
    output logic       rst2,
    output logic       cal2,
    output logic       park2,
    output logic       aux,
    output logic       refen,
    output logic       refsel,
    output logic       cal,
    output logic       pulse,
    output logic       store_en,
    output logic       integ_en,
    output logic       cal_done,
    output logic       cal_err
);

  typedef enum logic [2:0] {
    WAIT,
    SETTLE,
    SEARCH,
    HANDOVER,
    DONE
  } phase_t;

  localparam logic [7:0] FIRST_TRIAL = 8'h80;

  // RESET SYNCHRONISER
  logic [1:0] sync;

  always_ff @(posedge clk4x or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  // PHASE COUNT EDGES
  // cnt1 and cnt0 still show the old count at the clk4x edge, so the edge
  // into count 2 reads count 1 and the edge into count 0 reads count 3.
  logic edge2, edge0;

  assign edge2 = sync[1] && ({cnt1, cnt0} == 2'd1);
  assign edge0 = sync[1] && ({cnt1, cnt0} == 2'd3);

  // SEARCH STEP
  // The two searches interleave trial by trial, INT1 first, so each
  // integrator's new code settles through the other's two periods.
  phase_t     phase, phase_next;
  logic       midway;         // pulse period running, its count-2 edge comes next
  logic       second, second_next;  // INT2 on trial
  logic [7:0] trial, trial_next;  // one-hot bit on trial, zero in the rounding trial
  logic [7:0] code, code_next;
  logic       half_next;
  logic       start;

  assign code  = second ? code2 : code1;
  assign start = edge2 && !midway && (phase != DONE);

  always_comb begin
    phase_next  = phase;
    second_next = !second;
    trial_next  = trial;
    code_next   = code;
    half_next   = 1'b0;

    case (phase)
      WAIT: begin
        phase_next  = SETTLE;
        second_next = 1'b0;
      end

      // One trial of each integrator at code 128, whose decisions are
      // dropped, settles the comparator's current memories first
      SETTLE:
        if (second) begin
          phase_next = SEARCH;
          trial_next = FIRST_TRIAL;
        end

      SEARCH:
        if (trial != 8'd0) begin
          code_next = (dec ? code & ~trial : code) | (trial >> 1);
          half_next = (trial == 8'h01);
          if (second) trial_next = trial >> 1;
        end else begin
          // Rounding trial: still low with the half unit in, so round up
          code_next = (dec || code == 8'hff) ? code : code + 8'd1;
          if (second) phase_next = HANDOVER;
        end

      HANDOVER:
        phase_next = DONE;

      default: ;
    endcase
  end

  // SEQUENCER
  logic trimming2, calibrating, trialling;

  assign trimming2   = trialling ? second_next : (phase_next == HANDOVER);
  assign calibrating = (phase_next != DONE);
  assign trialling   = calibrating && (phase_next != HANDOVER);

  always_ff @(posedge clk4x or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= WAIT;
      midway       <= 1'b0;
      second       <= 1'b0;
      trial        <= FIRST_TRIAL;
      code1        <= FIRST_TRIAL;
      half1        <= 1'b0;
      code2        <= FIRST_TRIAL;
      half2        <= 1'b0;
      off          <= 1'b0;
      rst1         <= 1'b1;
      cal1         <= 1'b1;
      park1        <= 1'b0;
      rst2         <= 1'b1;
      cal2         <= 1'b0;
      park2        <= 1'b1;
      aux          <= 1'b0;
      refen        <= 1'b1;
      refsel       <= 1'b1;
      cal          <= 1'b1;
      pulse        <= 1'b0;
      store_en     <= 1'b0;
      integ_en     <= 1'b0;
      cal_done     <= 1'b0;
      cal_err      <= 1'b0;
    end else begin
      // Count-2 edge of a trial: capture, next code, reset, store and pulse
      if (start) begin
        phase  <= phase_next;
        trial  <= trial_next;
        second <= second_next;
        midway <= calibrating;

        if (phase == SEARCH && !second) begin
          code1 <= code_next;
          half1 <= half_next;
        end
        if (phase == SEARCH && second) begin
          code2 <= code_next;
          half2 <= half_next;
        end

        rst1     <= calibrating;
        rst2     <= calibrating;
        pulse    <= trialling;
        store_en <= trialling;
        integ_en <= 1'b0;

        cal    <= calibrating;
        cal1   <= calibrating && !trimming2;
        park2  <= calibrating && !trimming2;
        cal2   <= trimming2;
        park1  <= trimming2;
        aux    <= trimming2;
        refen  <= calibrating;
        refsel <= calibrating && !trimming2;
        off    <= !trialling;

        cal_done <= !calibrating;
        cal_err  <= !calibrating && (code1 == 8'h00 || code1 == 8'hff
                                     || code2 == 8'h00 || code2 == 8'hff);
      end

      // Count-0 edge of the pulse period: release the integrator on trial
      if (edge0 && pulse) begin
        if (second) rst2 <= 1'b0;
        else        rst1 <= 1'b0;
      end

      // Count-2 edge after the pulse: hold window
      if (edge2 && midway) begin
        midway   <= 1'b0;
        pulse    <= 1'b0;
        store_en <= 1'b0;
        integ_en <= (phase != HANDOVER);
      end
    end
  end

endmodule

// Transport delay that keeps every edge in flight
module edge_delay (
  input  logic in,
  input  real  delay_ps,
  output logic out = 1'b0
);
  real due_ps[$];
  real taken_ps[$];
  logic level[$];

  real last_delay_ps = 0.0;
  int unsigned reordered = 0;

  // Queue the edge with its delay at entry
  always @(in) begin
    automatic real due = $realtime + delay_ps;

    // A delay that drops faster than edges arrive would let an edge overtake the one ahead.
    // Hold it behind that edge instead, as a real stage would, and count the case.
    if (due_ps.size() != 0 && due <= due_ps[$]) begin
      due = due_ps[$] + 0.001;
      reordered++;
    end

    due_ps.push_back(due);
    taken_ps.push_back(due - $realtime);
    level.push_back(in);
  end

  // Release edges in order
  initial forever begin
    wait (due_ps.size() != 0);
    if (due_ps[0] > $realtime) #(due_ps[0] - $realtime);
    last_delay_ps = taken_ps[0];
    out = level[0];
    void'(due_ps.pop_front());
    void'(taken_ps.pop_front());
    void'(level.pop_front());
  end

endmodule

// Transport delay that keeps every edge in flight, with its own rise and fall delay
module edge_delay (
  input  logic in,
  input  real  rise_ps,
  input  real  fall_ps,
  input  real  shortest_ps,
  input  bit   report,
  output logic out = 1'b0
);
  real due_ps[$];
  real taken_ps[$];
  logic level[$];

  real last_delay_ps = 0.0;
  real released_ps = -1.0e12;
  int unsigned lost = 0;

  // Queue the edge with its delay at entry
  always @(in) begin
    automatic real due = $realtime + (in ? rise_ps : fall_ps);
    automatic real ahead = due_ps.size() != 0 ? due_ps[$] : released_ps;

    // An edge due less than shortest_ps after the one ahead eats the pulse between them. A
    // queued pulse goes away whole, and one already half out leaves a runt, as a real stage would.
    if (due < ahead + shortest_ps) begin
      lost++;
      if (report)
        $display("ERROR %0.0f ps: %s pulse of %0.1f ps lost in %m", $realtime,
                 in ? "low" : "high", due - ahead);
      if (due_ps.size() != 0) begin
        void'(due_ps.pop_back());
        void'(taken_ps.pop_back());
        void'(level.pop_back());
      end else begin
        if (due <= ahead) due = ahead + 0.001;
        due_ps.push_back(due);
        taken_ps.push_back(due - $realtime);
        level.push_back(in);
      end
    end else begin
      due_ps.push_back(due);
      taken_ps.push_back(due - $realtime);
      level.push_back(in);
    end
  end

  // Release edges in order
  initial forever begin
    wait (due_ps.size() != 0);
    if (due_ps[0] > $realtime) #(due_ps[0] - $realtime);
    last_delay_ps = taken_ps[0];
    released_ps = due_ps[0];
    out = level[0];
    void'(due_ps.pop_front());
    void'(taken_ps.pop_front());
    void'(level.pop_front());
  end

endmodule

`timescale 1ps/1ps
module tb_serializer;

  localparam int BYTE_PS = 8000;
  localparam int SOURCE_BYTES = 14;
  localparam int MAX_PAIRS = 128;

  logic ck125 = 1'b1;  // rising edges of both at 0, 8, 16 ns
  logic ck250 = 1'b1;
  logic rst_n = 1'b0;
  logic [7:0] byte_in;
  logic [3:0] nibble;

  always #4000 ck125 = ~ck125;
  always #2000 ck250 = ~ck250;

  serializer_8to4 dut (
    .ck125   (ck125),
    .ck250   (ck250),
    .rst_n   (rst_n),
    .byte_in (byte_in),
    .nibble  (nibble)
  );

  // BYTE SOURCE
  // Zeros, the sync byte, a walking one, zeros.
  logic [7:0] source [SOURCE_BYTES] = '{8'h00, 8'h00, 8'hB8, 8'h01, 8'h02, 8'h04, 8'h08,
                                        8'h10, 8'h20, 8'h40, 8'h80, 8'h00, 8'h00, 8'h00};
  int  source_index;
  time launch_time [SOURCE_BYTES];

  always @(posedge ck125 or negedge rst_n) begin
    if (!rst_n) begin
      source_index <= 0;
      byte_in      <= 8'h00;
    end else if (source_index < SOURCE_BYTES) begin
      byte_in <= source[source_index];
      launch_time[source_index] = $time;
      source_index <= source_index + 1;
    end else begin
      byte_in <= 8'h00;
    end
  end

  // MONITORS
  // ser4to2 passes nibble[3:2] while ck250 is high and nibble[1:0] while it is
  // low, and its masters close 1 ns after each ck250 edge. The monitor takes
  // the selected pair there, even bit first, with the edge that launched it.
  int  failures = 0;
  int  edge_errors, unknown_samples, pair_count;
  time last_rise, last_fall;
  logic [1:0] pairs [MAX_PAIRS];
  time capture_time [MAX_PAIRS];
  time pair_launch [MAX_PAIRS];
  time high_change, low_change;

  always @(posedge ck250) last_rise = $time;
  always @(negedge ck250) last_fall = $time;

  always @(nibble[3:2]) begin
    high_change = $time;
    if (rst_n === 1'b1 && $time != last_fall)
      edge_errors++;
  end

  always @(nibble[1:0]) begin
    low_change = $time;
    if (rst_n === 1'b1 && $time != last_rise)
      edge_errors++;
  end

  always @(ck250) begin
    if (rst_n === 1'b1) begin
      #1000;
      if ($isunknown(nibble))
        unknown_samples++;
      if (pair_count < MAX_PAIRS) begin
        pairs[pair_count]        = ck250 ? nibble[3:2] : nibble[1:0];
        pair_launch[pair_count]  = ck250 ? high_change : low_change;
        capture_time[pair_count] = $time;
        pair_count++;
      end
    end
  end

  task automatic report(input string name, input bit ok);
    $display("%s: %s", ok ? "PASS" : "FAIL", name);
    if (!ok)
      failures++;
  endtask

  // CHECKS
  task automatic check_case(input string label);
    logic stream [2 * MAX_PAIRS];
    int   sync_at, ones, ones_ok, timing_errors, port_errors, first;
    bit   found;
    logic [1:0] expected;

    for (int n = 0; n < pair_count; n++)
      for (int b = 0; b < 2; b++)
        stream[2 * n + b] = pairs[n][b];

    // Byte bits 1:0 are taken 5 ns after the byte launch, 3:2 at 7 ns, 5:4 at
    // 9 ns and 7:6 at 11 ns, each from the port selected there.
    port_errors = 0;
    for (int k = 0; k < SOURCE_BYTES; k++) begin
      first = -1;
      for (int n = 0; n < pair_count; n++)
        if (capture_time[n] == launch_time[k] + 5000)
          first = n;
      if (first < 0 || first + 3 >= pair_count) begin
        port_errors++;
      end else begin
        for (int p = 0; p < 4; p++) begin
          expected = source[k][2 * p +: 2];
          if (pairs[first + p] !== expected)
            port_errors++;
        end
      end
    end
    report($sformatf("%s: bits 1:0 and 5:4 on nibble[3:2], 3:2 and 7:6 on nibble[1:0], from 5 ns after the launch", label),
           port_errors == 0);

    // A pair that changed since its launch edge 3 ns before the capture would
    // have had less time to ser4to2 and less hold after the previous capture.
    timing_errors = 0;
    for (int n = 0; n < pair_count; n++)
      if (pair_launch[n] > capture_time[n] - 3000)
        timing_errors++;
    report($sformatf("%s: every pair still from its launch edge 3 ns before capture", label),
           timing_errors == 0);

    // Sync bits in time order 0 0 0 1 1 1 0 1 from the capture 5 ns after
    // its launch, and no 1 before them.
    sync_at = -1;
    for (int n = 0; n < pair_count; n++)
      if (capture_time[n] == launch_time[2] + 5000)
        sync_at = 2 * n;
    found = (sync_at >= 0) &&
            {stream[sync_at], stream[sync_at + 1], stream[sync_at + 2], stream[sync_at + 3],
             stream[sync_at + 4], stream[sync_at + 5], stream[sync_at + 6], stream[sync_at + 7]} === 8'b0001_1101;
    for (int i = 0; i < sync_at; i++)
      if (stream[i] !== 1'b0)
        found = 0;
    report($sformatf("%s: sync bits leave as 00011101 on a byte boundary", label), found);

    // Walking one: byte k of the walk has its single 1 at bit k.
    ones_ok = found;
    if (found) begin
      for (int k = 0; k < 8; k++) begin
        ones = 0;
        for (int b = 0; b < 8; b++)
          ones += (stream[sync_at + 8 + 8 * k + b] === 1'b1);
        if (ones != 1 || stream[sync_at + 8 + 9 * k] !== 1'b1)
          ones_ok = 0;
      end
    end
    report($sformatf("%s: walking one leaves LSB first", label), ones_ok);

    report($sformatf("%s: nibble[3:2] changes only on ck250 falls, nibble[1:0] only on rises", label),
           edge_errors == 0);
    report($sformatf("%s: no unknown nibble after reset", label), unknown_samples == 0 && pair_count > 0);
  endtask

  // RESET CASES
  // Reset is released on each of the four ck250 edges in a byte clock, at
  // the edge itself and 100 ps after it.
  task automatic run_case(input int phase_ps, input int offset_ps);
    time release_at;
    rst_n = 1'b0;
    #(3 * BYTE_PS);
    release_at = ($time / BYTE_PS + 2) * BYTE_PS + phase_ps + offset_ps;
    edge_errors     = 0;
    unknown_samples = 0;
    pair_count      = 0;
    foreach (launch_time[k])
      launch_time[k] = 0;
    #(release_at - $time);
    rst_n = 1'b1;
    #((SOURCE_BYTES + 4) * BYTE_PS);
    check_case($sformatf("release at ck250 %s edge %0d ps +%0d ps",
                         (phase_ps % 4000 == 0) ? "rising" : "falling", phase_ps, offset_ps));
  endtask

  initial begin
    for (int phase = 0; phase < 4; phase++) begin
      run_case(2000 * phase, 0);
      run_case(2000 * phase, 100);
    end
    $display("tb_serializer: %0d failed", failures);
    $finish;
  end

endmodule

`timescale 1ps/1ps
module tb_prbs;

  localparam int BYTES = 18;
  localparam int BITS = 8 * BYTES;
  localparam int BURST_BYTES = 40;           // the second burst, after the unchecked first
  localparam int SENT_BYTES = BYTES + BURST_BYTES;

  logic ck125 = 1'b1;
  logic rst_n = 1'b0;

  always #4000 ck125 = ~ck125;

  // DEVICES UNDER TEST
  logic        advance = 1'b0;
  logic [7:0]  prbs_byte;
  logic        check_en = 1'b0;
  logic [7:0]  check_byte = 8'h00;
  logic        locked;
  logic [15:0] bits_checked, error_count;

  prbs7 generator (
    .ck125     (ck125),
    .rst_n     (rst_n),
    .advance   (advance),
    .prbs_byte (prbs_byte)
  );

  // A generator at another phase of the sequence, for bursts that do not start
  // where the first generator's do.
  logic [7:0]  other_byte;

  prbs7 #(.SEED(7'h55)) other_generator (
    .ck125     (ck125),
    .rst_n     (rst_n),
    .advance   (advance),
    .prbs_byte (other_byte)
  );

  prbs7_check prbs_checker (
    .ck125        (ck125),
    .rst_n        (rst_n),
    .check_en     (check_en),
    .data_byte    (check_byte),
    .locked       (locked),
    .bits_checked (bits_checked),
    .error_count  (error_count)
  );

  int failures = 0;

  task automatic report(input string name, input bit ok, input string detail = "");
    if (ok)
      $display("PASS: %s", name);
    else
      $display("FAIL: %s (%s)", name, detail);
    if (!ok)
      failures++;
  endtask

  // SENT BITS
  // One byte more than a case sends, for the bit that fills a slip.
  logic [BITS + 7:0] sent;

  task automatic collect_sent();
    rst_n = 1'b0;
    repeat (2) @(posedge ck125);
    #1000 rst_n = 1'b1;
    for (int k = 0; k <= BYTES; k++) begin
      @(negedge ck125);
      for (int b = 0; b < 8; b++)
        sent[8 * k + b] = prbs_byte[b];
      advance = 1'b1;
      @(negedge ck125);
      advance = 1'b0;
    end
  endtask

  // Both generators from reset for two bursts, without a reset between them.
  logic [7:0] burst_bytes [2][SENT_BYTES];

  task automatic collect_bursts();
    rst_n = 1'b0;
    repeat (2) @(posedge ck125);
    #1000 rst_n = 1'b1;
    for (int k = 0; k < SENT_BYTES; k++) begin
      @(negedge ck125);
      burst_bytes[0][k] = prbs_byte;
      burst_bytes[1][k] = other_byte;
      advance = 1'b1;
      @(negedge ck125);
      advance = 1'b0;
    end
  endtask

  // REFERENCE CHECKER
  // Bit-serial, in time order: b[n] = b[n - 7] ^ b[n - 6] once a window of
  // seven bits with a one in it has been seen.
  task automatic expected(input logic [BITS - 1:0] bits, output bit will_lock, output int checked,
                          output int errors);
    logic [BITS - 1:0] reference;
    int   start;
    bit   nonzero;
    will_lock = 0;
    checked   = 0;
    errors    = 0;
    start     = -1;
    for (int n = 6; n < BITS && start < 0; n++) begin
      nonzero = 0;
      for (int k = n - 6; k <= n; k++)
        nonzero |= bits[k];
      if (nonzero)
        start = n + 1;
    end
    if (start < 0)
      return;
    will_lock = 1;
    for (int k = start - 7; k < start; k++)
      reference[k] = bits[k];
    for (int n = start; n < BITS; n++) begin
      reference[n] = reference[n - 7] ^ reference[n - 6];
      checked++;
      errors += (reference[n] != bits[n]);
    end
  endtask

  // Feeds BITS bits to the checker from reset and compares its counts with
  // the reference checker and with the known answer. The counts take in a
  // byte two clocks after the clock that takes the byte.
  task automatic run_case(input string label, input logic [BITS - 1:0] bits, input bit want_lock,
                          input int want_checked, input int want_errors);
    bit will_lock;
    int checked, errors;

    rst_n = 1'b0;
    repeat (2) @(posedge ck125);
    #1000 rst_n = 1'b1;
    for (int k = 0; k < BYTES; k++) begin
      @(negedge ck125);
      check_en = 1'b1;
      for (int b = 0; b < 8; b++)
        check_byte[b] = bits[8 * k + b];
    end
    @(negedge ck125);
    check_en = 1'b0;
    repeat (2) @(negedge ck125);

    expected(bits, will_lock, checked, errors);
    report({label, ": reference checker gives the known answer"},
           will_lock == want_lock && checked == want_checked && errors == want_errors,
           $sformatf("locks %0d, %0d bits, %0d errors", will_lock, checked, errors));
    report($sformatf("%s: locked %0d, %0d bits checked, %0d errors", label, want_lock, want_checked, want_errors),
           locked === want_lock && bits_checked === 16'(want_checked) && error_count === 16'(want_errors),
           $sformatf("locked %b, %0d bits, %0d errors", locked, bits_checked, error_count));
  endtask

  // LATENCY
  // A clean burst checks eight bits in each of its last two bytes, so the
  // counts read 121, 129 and 137 on the clock after the last byte and the two
  // after it.
  task automatic run_latency(input logic [BITS - 1:0] bits);
    int seen [3];

    rst_n = 1'b0;
    repeat (2) @(posedge ck125);
    #1000 rst_n = 1'b1;
    for (int k = 0; k < BYTES; k++) begin
      @(negedge ck125);
      check_en = 1'b1;
      for (int b = 0; b < 8; b++)
        check_byte[b] = bits[8 * k + b];
    end
    for (int n = 0; n < 3; n++) begin
      @(negedge ck125);
      check_en = 1'b0;
      seen[n] = bits_checked;
    end
    report("counts take in a byte two clocks after it",
           seen[0] == 121 && seen[1] == 129 && seen[2] == 137 && error_count === 16'd0,
           $sformatf("%0d, %0d, %0d bits", seen[0], seen[1], seen[2]));
  endtask

  // SATURATION
  // The sent bits with every bit after the seed inverted: the first byte checks
  // its last bit, and every later bit is checked and wrong. After 8192 bytes
  // the counts are 65529 and 65528, and the next byte would pass 16'hFFFF, so
  // both hold there for every byte after it.
  task automatic run_saturation();
    logic [7:0] source;
    int         readings [3];
    int         held;

    rst_n = 1'b0;
    repeat (2) @(posedge ck125);
    #1000 rst_n = 1'b1;
    held = 1;
    for (int k = 0; k < 8200; k++) begin
      @(negedge ck125);
      check_en = 1'b1;
      for (int b = 0; b < 8; b++)
        source[b] = sent[(8 * k + b) % 127];
      check_byte = (k == 0) ? source : ~source;
      if (k == 8194) begin
        readings[0] = bits_checked;
        readings[1] = error_count;
      end
      if (k > 8194 && (bits_checked !== 16'hFFFF || error_count !== 16'hFFFF))
        held = 0;
    end
    @(negedge ck125);
    check_en = 1'b0;
    repeat (2) @(negedge ck125);
    readings[2] = error_count;
    report("counts 65529 and 65528 after 8192 bytes",
           readings[0] == 65529 && readings[1] == 65528,
           $sformatf("%0d bits, %0d errors", readings[0], readings[1]));
    report("counts hold at 16'hFFFF from the byte that would pass it",
           held == 1 && bits_checked === 16'hFFFF && readings[2] == 16'hFFFF,
           $sformatf("%0d bits, %0d errors", bits_checked, error_count));
  endtask

  // SECOND BURST AFTER AN IDLE LANE
  // The first burst of a generator goes unchecked. check_en rises while the
  // lane idles at 8'h00 for IDLE byte clocks, and the generator's next 40 bytes
  // follow with bit 2 of the 31st flipped, so exactly one error is counted.
  task automatic run_second_burst(input string label, input int source, input int idle);
    rst_n = 1'b0;
    repeat (2) @(posedge ck125);
    #1000 rst_n = 1'b1;
    for (int k = 0; k < idle + BURST_BYTES; k++) begin
      @(negedge ck125);
      check_en = 1'b1;
      if (k < idle)
        check_byte = 8'h00;
      else
        check_byte = burst_bytes[source][BYTES + k - idle];
      if (k == idle + 30)
        check_byte[2] = ~check_byte[2];
    end
    @(negedge ck125);
    check_en = 1'b0;
    repeat (2) @(negedge ck125);
    report($sformatf("%s: locked 1, 1 error", label), locked === 1'b1 && error_count === 16'd1,
           $sformatf("locked %b, %0d bits, %0d errors", locked, bits_checked, error_count));
  endtask

  // CASES
  // The known answers are counts over 144 bits of the PRBS7 that starts
  // from all ones. A stuck-at-1 lane seeds the checker with all ones, whose
  // successors hold 72 zeros in the 137 bits checked. A bit dropped after
  // bit 60 or flipped in the seed moves the reference to another phase of
  // the sequence, so about half of the bits that follow are errors.
  initial begin
    logic [BITS - 1:0] bits;
    int ones, repeats;

    collect_sent();
    ones = 0;
    repeats = 0;
    for (int n = 0; n < 127; n++)
      ones += sent[n];
    for (int n = 127; n < BITS; n++)
      repeats += (sent[n] === sent[n - 127]);
    report("generator: 64 ones in the first 127 bits and period 127",
           ones == 64 && repeats == BITS - 127, $sformatf("%0d ones, %0d of %0d repeat", ones, repeats, BITS - 127));

    bits = sent[BITS - 1:0];
    run_case("clean", bits, 1, 137, 0);

    bits[8 * 5 + 4] = ~bits[8 * 5 + 4];
    run_case("one flip after lock", bits, 1, 137, 1);

    bits = '0;
    run_case("stuck at 0", bits, 0, 0, 0);

    bits = '1;
    run_case("stuck at 1", bits, 1, 137, 72);

    bits = {sent[BITS:61], sent[59:0]};
    run_case("slipped bit", bits, 1, 137, 41);

    bits = sent[BITS - 1:0];
    bits[3] = ~bits[3];
    run_case("flip during lock", bits, 1, 137, 67);

    collect_bursts();
    run_second_burst("second burst with check_en from its first byte", 0, 0);
    run_second_burst("second burst after 1 idle byte", 0, 1);
    run_second_burst("second burst after 3 idle bytes", 0, 3);
    run_second_burst("second burst of seed 7'h55 after 1 idle byte", 1, 1);
    run_second_burst("second burst of seed 7'h55 after 3 idle bytes", 1, 3);

    run_latency(sent[BITS - 1:0]);
    run_saturation();

    $display("tb_prbs: %0d failed", failures);
    $finish;
  end

endmodule

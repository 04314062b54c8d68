`timescale 1ps/1ps
module tb_prbs;

  localparam int BYTES = 18;
  localparam int BITS = 8 * BYTES;
  localparam int BURST_BYTES = 40;           // the second burst, after the unchecked first
  localparam int SENT_BYTES = BYTES + BURST_BYTES;
  localparam int MOST_IDLE = 3;               // idle bytes ahead of the second burst
  localparam int MOST_BITS = 8 * (MOST_IDLE + BURST_BYTES);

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
  // Both generators from reset for two bursts, without a reset between them.
  // sent holds the first generator's first burst and one byte more, for the
  // bit that fills a slip.
  logic [7:0] burst_bytes [2][SENT_BYTES];
  logic [BITS + 7:0] sent;

  task automatic collect_sent();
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
    for (int k = 0; k <= BYTES; k++)
      for (int b = 0; b < 8; b++)
        sent[8 * k + b] = burst_bytes[0][k][b];
  endtask

  // REFERENCE CHECKER
  // Bit-serial, in time order, over the first LENGTH bits: the reference starts
  // at the first whole byte whose bits each follow b[n] = b[n - 7] ^ b[n - 6]
  // from a window of seven received bits with a one in it, and then runs free.
  task automatic expected(input logic [MOST_BITS - 1:0] bits, input int length, output bit will_lock,
                          output int checked, output int errors);
    logic [MOST_BITS - 1:0] reference;
    int   start;
    bit   nonzero, follows;
    will_lock = 0;
    checked   = 0;
    errors    = 0;
    start     = -1;
    for (int first = 8; first + 8 <= length && start < 0; first += 8) begin
      nonzero = 0;
      for (int k = first - 7; k < first; k++)
        nonzero |= bits[k];
      follows = 1;
      for (int n = first; n < first + 8; n++)
        follows &= (bits[n] == (bits[n - 7] ^ bits[n - 6]));
      if (nonzero && follows)
        start = first;
    end
    if (start < 0)
      return;
    will_lock = 1;
    for (int k = start - 7; k < start; k++)
      reference[k] = bits[k];
    for (int n = start; n < length; n++) begin
      reference[n] = reference[n - 7] ^ reference[n - 6];
      checked++;
      errors += (reference[n] != bits[n]);
    end
  endtask

  // Feeds the first BYTE_COUNT bytes of BITS to the checker from reset and
  // compares its counts with the reference checker and with the known answer.
  // The counts take in a byte two clocks after the clock that takes the byte.
  task automatic run_stream(input string label, input logic [MOST_BITS - 1:0] bits, input int byte_count,
                            input bit want_lock, input int want_checked, input int want_errors);
    bit will_lock;
    int checked, errors;

    rst_n = 1'b0;
    repeat (2) @(posedge ck125);
    #1000 rst_n = 1'b1;
    for (int k = 0; k < byte_count; k++) begin
      @(negedge ck125);
      check_en = 1'b1;
      for (int b = 0; b < 8; b++)
        check_byte[b] = bits[8 * k + b];
    end
    @(negedge ck125);
    check_en = 1'b0;
    repeat (2) @(negedge ck125);

    expected(bits, 8 * byte_count, will_lock, checked, errors);
    report({label, ": reference checker gives the known answer"},
           will_lock == want_lock && checked == want_checked && errors == want_errors,
           $sformatf("locks %0d, %0d bits, %0d errors", will_lock, checked, errors));
    report($sformatf("%s: locked %0d, %0d bits checked, %0d errors", label, want_lock, want_checked, want_errors),
           locked === want_lock && bits_checked === 16'(want_checked) && error_count === 16'(want_errors),
           $sformatf("locked %b, %0d bits, %0d errors", locked, bits_checked, error_count));
  endtask

  task automatic run_case(input string label, input logic [BITS - 1:0] bits, input bit want_lock,
                          input int want_checked, input int want_errors);
    run_stream(label, MOST_BITS'(bits), BYTES, want_lock, want_checked, want_errors);
  endtask

  // LATENCY
  // A clean burst checks eight bits in each of its last two bytes, so the
  // counts read 120, 128 and 136 on the clock after the last byte and the two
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
           seen[0] == 120 && seen[1] == 128 && seen[2] == 136 && error_count === 16'd0,
           $sformatf("%0d, %0d, %0d bits", seen[0], seen[1], seen[2]));
  endtask

  // SATURATION
  // The sent bits with every byte after the second inverted: the second byte
  // locks and is checked, and every later bit is checked and wrong. After 8192
  // bytes the counts are 65528 and 65520. The next byte would take bits_checked
  // past 16'hFFFF and the byte after it error_count, so each holds there from
  // that byte on.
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
      check_byte = (k < 2) ? source : ~source;
      if (k == 8194) begin
        readings[0] = bits_checked;
        readings[1] = error_count;
      end
      if (k > 8194 && bits_checked !== 16'hFFFF)
        held = 0;
      if (k > 8195 && error_count !== 16'hFFFF)
        held = 0;
    end
    @(negedge ck125);
    check_en = 1'b0;
    repeat (2) @(negedge ck125);
    readings[2] = error_count;
    report("counts 65528 and 65520 after 8192 bytes",
           readings[0] == 65528 && readings[1] == 65520,
           $sformatf("%0d bits, %0d errors", readings[0], readings[1]));
    report("counts hold at 16'hFFFF from the byte that would pass it",
           held == 1 && bits_checked === 16'hFFFF && readings[2] == 16'hFFFF,
           $sformatf("%0d bits, %0d errors", bits_checked, error_count));
  endtask

  // SECOND BURST AFTER AN IDLE LANE
  // The first burst of a generator goes unchecked. check_en rises while the
  // lane idles at 8'h00 for IDLE byte clocks, and the generator's next 40 bytes
  // follow with bit 2 of the 31st flipped, so exactly one error is counted.
  // The zeros give no seed and the burst's first byte none that its second
  // byte confirms, so the lock falls on the burst's second byte, and 312 bits
  // are checked after every idle length.
  task automatic run_second_burst(input string label, input int source, input int idle);
    logic [MOST_BITS - 1:0] bits;
    bits = '0;
    for (int k = idle; k < idle + BURST_BYTES; k++)
      for (int b = 0; b < 8; b++)
        bits[8 * k + b] = burst_bytes[source][BYTES + k - idle][b];
    bits[8 * (idle + 30) + 2] = ~bits[8 * (idle + 30) + 2];
    run_stream(label, bits, idle + BURST_BYTES, 1, 312, 1);
  endtask

  // CASES
  // The known answers are counts over 144 bits of the PRBS7 that starts
  // from all ones, which locks on its second byte. Seven zeros never seed the
  // checker, and seven ones predict a zero, so a lane stuck at either level
  // never locks. A bit dropped after bit 60 moves the stream to another phase
  // of the sequence, so about half of the bits that follow are errors. A bit
  // flipped in the first byte stops the second from confirming its seed, and
  // the lock falls a byte later.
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
    run_case("clean", bits, 1, 136, 0);

    bits[8 * 5 + 4] = ~bits[8 * 5 + 4];
    run_case("one flip after lock", bits, 1, 136, 1);

    bits = '0;
    run_case("stuck at 0", bits, 0, 0, 0);

    bits = '1;
    run_case("stuck at 1", bits, 0, 0, 0);

    bits = {sent[BITS:61], sent[59:0]};
    run_case("slipped bit", bits, 1, 136, 41);

    bits = sent[BITS - 1:0];
    bits[3] = ~bits[3];
    run_case("flip during lock", bits, 1, 128, 0);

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

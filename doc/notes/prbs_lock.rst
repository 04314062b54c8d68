PRBS7 checker on a dead lane
============================

prbs7_check takes a seed only from received bits that the stream confirms. It locks on the first byte marked by check_en whose eight bits each equal the XOR of the received bits seven and six before them, with a one among those seven bits, and counts that byte as checked. Until then every marked byte only shifts into the seed, so a dead lane, idle bytes and any other bytes ahead of a burst are waited out, whatever the burst's phase. After lock the reference runs free until reset, so a flipped bit counts once. Seven zeros never seed the checker and seven ones predict a zero, so a lane stuck at either level never locks. A clean burst locks on its second byte.

The cases of ``tests/rtl/tb_prbs.sv`` and their known answers, each also checked against a bit-serial reference checker in the testbench:

================================================= ====== ============ ======
case                                              locked bits checked errors
================================================= ====== ============ ======
clean, 144 bits from all ones                     yes    136          0
one bit flipped after lock                        yes    136          1
stuck at 0                                        no     0            0
stuck at 1                                        no     0            0
one bit dropped after bit 60                      yes    136          41
bit 3 flipped in the first byte                   yes    128          0
second burst after 0, 1 or 3 idle bytes, one flip yes    312          1
================================================= ====== ============ ======

A dropped bit moves the stream to another phase of the sequence, so about half of the bits after it count as errors. A bit flipped before lock stops the next byte from confirming its seed, so the lock falls a byte later and the flip is not counted. The second-burst cases take the generator's bytes 19 to 58, after an unchecked first burst and without a reset between them, with check_en high over the idle bytes at 8'h00 and bit 2 of the burst's 31st byte flipped. They run for seed 7'h7F after 0, 1 and 3 idle bytes and for seed 7'h55 after 1 and 3.

What failed
-----------

A lane stuck at 0 passed the first checker. Fed 18 bytes of zeros, it reported locked, 137 bits checked and 0 errors, the same as a clean burst. It seeded its reference from the first seven bits received and ran it free, and all zeros is the one state that x^7 + x^6 + 1 maps onto itself. The fix then kept shifting received bits into the seed until it held a one.

That fix failed on an idle lane. In the second-burst cases above, the checker locked on the idle zeros and the burst's first one and counted 155 errors in 318 bits for seed 7'h7F and 158 for seed 7'h55, where the answer is 1. That window is a legal PRBS7 state but not the transmitter's, and the free-running reference never found the stream again short of reset. The first burst after reset passed only because the stream from 7'h7F begins with six zeros, which with the idle zeros form the generator's own state. The testbench started every case on that stream, so nothing caught it. Both faults lay in the lock test alone, which took a seed that no later bit had confirmed.

Runs: ``bash tests/rtl/run.sh`` (Icarus 13). The checker of commit 717c671 counts 155 and 158 errors in the four cases with idle bytes.

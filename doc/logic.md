# Control logic

The control logic, nepsync_ctrl, is not built yet. This note holds the rules that its design must keep, so that the logic bench can be written against them. Static codes stand in for it in the loop bench (N = 8, icp = 40, all rings enabled, band from a search in the bench).

## Sequence

nepsync_ctrl runs on the 100 MHz reference clock. At reset it holds the loop filter at vpreset, waits 200 reference cycles for vctrl to settle, and enables the rings one at a time, 16 cycles apart. A binary search over the band follows, most significant bit first, with band 0 the fastest. Each step sets the next bit, waits 16 cycles and counts fb edges over a 64-cycle window, and the bit is kept while the count is at least the window. The band after it (or band 0, where every bit was dropped) is counted too, and the band whose count is nearer the window is kept. The loop is then released.

Lock is asserted when a 128-cycle count is within one of 128 and the PFD's up and dn, sampled at the falling reference edge, have both been low for 256 consecutive cycles. It is dropped after two windows that miss or four such samples. cal_fail is set, and the loop left open, when lock has not come 8 us after release. Every count has a time-out, so a dead fb ends in cal_fail rather than a hang.

## Restart

A write to N, to the band override or to the restart bit asserts hold and reruns the preset wait and the band search, with the registers kept. Reset alone returns the registers to their defaults. A restart after cal_fail or after a lost lock takes the same path. The band found for one N can't serve another: a band that contains 800 MHz and tunes by a ratio of 1.32 can't reach 606 MHz, so a new N always needs a new search.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | reference clock, asynchronous reset |
| fb | in | 1 | divided clock |
| up, dn | in | 1 | PFD outputs, for the lock qualifier |
| reg_we, reg_addr, reg_wdata | in | 1, 2, 8 | register write port |
| reg_rdata | out | 8 | status and register read |
| n_sel | out | 2 | N - 5 |
| band | out | 3 | shared band code |
| icp | out | 6 | pump current code, k x N |
| ring_en | out | 4 | ring enables |
| hold | out | 1 | holds vctrl at vpreset and parks the pump |
| lock, cal_fail | out | 1 | status |

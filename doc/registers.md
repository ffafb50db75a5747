# siblingphase — registers

APB on `pclk` (`rtl/sib_regs.sv`): 8-bit byte addresses, 16-bit data, `pready` always 1, no
error response. Unmapped addresses read 0 and ignore writes. The same table is
`model/regs.py` (`REGS`), which the logic bench and the driver use.

Access: rw read/write; ro read only; w1 write 1 to request (reads 1 until the reference
domain has taken the request); w1c sticky, write 1 to clear (an event in the same cycle wins).

| addr | name | bits | field | reset | access | meaning |
|---|---|---|---|---|---|---|
| 0x00 | ID | 15:0 | id | 0x51B1 | ro | block identifier |
| 0x04 | CTRL | 0 | enable | 0 | rw | 0: everything off, sequencer idle, bias off |
| | | 1 | start | 0 | w1 | start (or restart with a new ratio): configuration is read now |
| | | 2 | autorelock | 1 | rw | a loss of lock starts a bounded relock; 0: injection off, state HALT |
| | | 3 | manual | 0 | rw | BAND, DAC and STROBE used as given: sync, then injection and tracking; no search, no calibration |
| | | 4 | dither | 1 | rw | strobe dither (±6 codes, zero mean) in acquisition, not in the strobe calibration, and on the samples not compared; in lock with `slope`, ±8 codes in quads (below) |
| | | 5 | bgtrim | 1 | rw | background strobe re-trim in lock (one pulse in 32 skipped) |
| | | 6 | slope | 1 | rw | automatic path, in lock: the lock dither, and GAIN scaled by SLOPE/256 |
| 0x08 | RATIO | 4:0 | ratio | 16 | rw | N; writes below 8 read 8 |
| 0x0C | STATUS | 0 | locked | 0 | ro | in lock; 0 at once when the watchdog sees the reference lost, and 0 from then until a relock |
| | | 1 | cal_done | 0 | ro | the last automatic start reached lock |
| | | 2 | cal_fail | 0 | ro | calibration failed (a ratio no band reaches, attempts or time used up) |
| | | 3 | lol | 0 | w1c | loss of lock seen (imbalance, long run, count, rail, lost reference) |
| | | 4 | ref_lost | 0 | w1c | the watchdog saw the reference stop |
| | | 5 | rail | 0 | ro | the tracking integrator sits at a rail |
| | | 6 | ref_lost_now | 0 | ro | the watchdog's flag now |
| | | 11:8 | state | 0 | ro | sequencer state (below) |
| 0x10 | BAND | 3:0 | band | 8 | rw | manual band code |
| | | 11:8 | band_now | 8 | ro | band code in use |
| 0x14 | DAC | 9:0 | dac | 512 | rw | manual fine-DAC code |
| 0x18 | GAIN | 13:0 | gain | 121 | rw | tracking step, accumulator LSBs (1024 = one DAC LSB); writes above 4096 read 4096 |
| 0x1C | STROBE | 5:0 | strobe | 16 | rw | manual strobe code; the automatic calibration's first code |
| | | 13:8 | trim_now | 32 | ro | strobe trim in use (without dither) |
| 0x20 | COUNT | 12:0 | count | 0 | ro | last counter window: ring periods in eighths (16-cycle windows: target 128·N; 64-cycle: 512·N mod 8192) |
| 0x24 | LOCKTIME | 15:0 | locktime | 0 | ro | reference cycles from the start to lock (saturates); it also counts from the reset's release before any start (the first read after power-on in the bring-up log reads 0x38) |
| 0x28 | GAINPRE | 13:0 | gainpre | 256 | rw | first gear's step (the second is a quarter of it); clamped as GAIN |
| 0x2C | TIMING | 7:0 | gear | 32 | rw | integrator steps in the coarse gear before calibration and again at the start of the lock check (manual: before GAIN) |
| | | 11:8 | sync | 8 | rw | manual: rising edges with sync high before injection; automatic: injected edges with the window held open (0 acts as 1) |
| | | 15:12 | settle | 8 | rw | bias settling, in units of 8 reference cycles (0: none) |
| 0x30 | DACNOW | 9:0 | dac_now | 512 | ro | fine-DAC code in use |
| 0x34 | KDAC | 12:0 | kdac | 0 | ro | counted DAC gain of the last band search: counts per 256 LSB |
| 0x38 | SLOPE | 10:0 | slope | 256 | ro | measured slope scale, 8.8: 256/E[s] at the lock dither's extremes (256 to 1024) |

GAIN and GAINPRE are scaled in the automatic path by the counted DAC gain:
the steps are multiplied by (95·N/16)/KDAC (95 counts per 256 LSB at N = 16 is the nominal
gain), so the loop's bandwidth does not follow the DAC's gain over corners.

With CTRL.slope (automatic path, in LOCKED), the strobe dither runs in quads +(m+1), −m, +m,
−(m+1) about the trim, m 0 to 7 from the LFSR, a trapezoid over ±8 codes with zero mean; the
decisions at +8 and −8 measure E[s], s = +1 when the decision goes the way of its offset (early
at +8, late at −8), which is 8 times the decisions' slope per strobe code. SLOPE follows 256/E[s]
(a sign-LMS, gears of 64 such decisions, from 2^-4 to 2^-9; it takes the estimate at the end of
each 64), and GAIN in lock is multiplied by SLOPE/256, so the loop's gain does not follow the
detector's noise. SLOPE is 256 after a start that loads the strobe preset (cold start, manual),
is kept over a relock, and holds while CTRL.slope or the dither is off; with CTRL.slope 0 the
step is GAIN as written. GAIN's reset, 121, is set for CTRL.slope (doc/design.md, slope-scaled
gain); with CTRL.slope 0 choose GAIN again (doc/design.md, tracking bandwidth).

STATUS.state: 0 IDLE, 1 BIAS, 2 MSYNC (manual sync), 3 SEARCH, 4 OPEN (injection with the
window held open), 5 GEAR, 6 CAL (strobe calibration), 7 LOCKCHK, 8 LOCKED, 9 HALT, 10 FAIL,
11 REFLOST, 12 PULL (injection with the window held open and the ring set fast, before
OPEN); 13-15 are not used and lead to IDLE.

Crossings: the configuration registers are read by the reference domain only on a start,
at least two reference cycles after the write of CTRL.start; write them first. CTRL's levels
and the start request pass through two-flop synchronisers (rising then falling reference
edge); the status reaches `pclk` as a snapshot through a request/acknowledge handshake, about
every six reference cycles, so a read can be that old. The watchdog's flag reaches STATUS
through its own synchroniser, so `locked` and `ref_lost` answer with the reference stopped.
After a lost reference, `locked` reads 0 until a snapshot with `locked` 0 has arrived after
the watchdog released: the snapshot frozen at the stop, and those taken on the reference's
first edges back (before the sequencer has seen the loss), still hold the old `locked`.

The C bring-up driver (`driver/sib_bringup.c`) keeps its own copy of the addresses; a test
(`tests/test_bringup.py`) checks them against `model/regs.py`.

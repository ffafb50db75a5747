# siblingphase — design failures

Each failure met while designing: what failed, its cause, its fix (or that it is still open,
with its row in `signoff/pending`). Newest last within each block.

## Analog top and benches

- **The top's operating point did not converge** (gmin and source stepping failed, "trouble
  with node xtop.xbias.gn"). Cause: floating dynamic (TSPC) nodes with the clocks at DC, a ring
  at its metastable point and a self-biased reference closing through the DAC's diode.
  Fix: `.options rshunt=1e8` (1e10 and 1e9 did not converge), no `.ic` during the solve, and
  each new DAC code solved from the nearest solved code's voltages as `.nodeset`, approached in
  halves where that fails (d = 1023 from 512 through 767).
- **`optran` gave a wrong operating point** at d = 1023: its ring ran slower than at d = 512.
  Cause: the pseudo-transient ended before the bias had settled. Fix: not used.
- **`uic` lost the bias**: started from the operating point's node voltages with `uic`, ibias
  began at 0.99 V instead of 0.40 V and vring collapsed. Cause: the BSIM-CMG devices' internal
  nodes start at zero. Fix: the state is given as `.ic` without `uic`, so the initial solve holds
  it and solves the internal nodes.
- **The strobe trim could not reach the zero-pull point.** Cause: the BBPD decides on a crossing
  17 ps (tt) before its strobe edge, and the ring's zero-pull point lies 37 ps after the pulse's
  rising edge, while the strobe at code 32 sat on the pulse's centre. Fix: two long-channel
  stages in the strobe path, +24 ps (code 32 at 87 ps after ref at tt, 72 to 102 ps over the
  codes).
- **The divider restarted at an arbitrary edge if `sync` fell while `ref` was low.** Cause:
  the controller launched `sync` from the falling edge, but the divider's hold is released at
  the first clkb edge after ref rises. Fix: `sync` falls just after its last rising edge
  (ref high); injection enable follows at the next falling edge.
- **The controller's codes reached the blocks only at the first falling edge**, so the
  operating point saw mid-scale codes. Cause: output registers reset to constants (a reset to
  the presets makes asynchronous-load flops that the cell library cannot map). Fix: the code
  outputs show the presets until the first falling edge, then the registers.

## sib_ring

- vring reached 0.63 V at ss with 96-fin inverters, leaving the DAC 30 mV. Cause: devices too
  weak for 2.6 mA. Fix: 192 fins; vring ≤ 0.475 V at ss.
- The first bank tuned 3.8 to 16 GHz. Cause: device capacitance far below the estimate. Fix:
  bank resized, 53 fF fixed on each node.
- Injection at 24/48 and 48/96 fins gave β of 0.3 to 0.4. Fix: 72/144 fins, β = 0.525 at tt.
- The never-on injection branch (qualifier on p_{s+2}) was dropped to stay at 80 transistors;
  p2..p5 carry a 1.5 fF stand-in instead. Still open: the systematic phase spacing error is
  0.78 to 0.98 ps against its 0.5 ps budget (row `phase_spacing`).

## sib_finedac and sib_bias

- Iref 33 µA with −31 %/+41 % spread. Cause: reference core in moderate inversion with an rvt
  triode resistor. Fix: weak inversion, slvt resistor: 20.2 µA, −13 %/+18 %.
- Base current 7 % low. Cause: the top mirror has less drain voltage than the diode. Fix: 205
  extra units in the top mirror.
- "Timestep too small" at t = 0 with ideal bit sources. Cause: 512-fin switch gates driven
  stiffly. Fix: gate resistors 512 kΩ/2^k.
- Every DAC step first moves 0.5 to 0.7 LSB the wrong way, recovering with τ ≈ 10 ns. Cause:
  switch drains couple through gate-drain capacitance into the shared gate at ibias, amplified
  by the 140:1 top mirror. @DACTAIL@

## sib_pulsegen

- Pulse peaked at 0.54 V, 80 ps late. Cause: a weak NAND3 stack driving injb directly. Fix:
  the NAND3 drives only the inj inverter and a pass gate (14-fin stack).
- injb lagged inj 10 to 16 ps through a second inverter. Fix: a pass gate.
- An ideal-capacitor delay line spread the pulse width 2.9:1 over corners. Fix: gate load.

## sib_divider

- NaN at the operating point. Cause: floating dynamic nodes with the clocks at DC. Fix:
  `rshunt` in the bench (and in the top's decks).
- The window sat 34 ps late. Cause: slow discharge through a 4-high stack. Fix: lvt devices
  (25 ps). @DIVWIN@
- ÷8 gave ÷9 at 8 GHz. Cause: ripple too slow. Fix: lvt in stages 2-3 of each counter cell.

## sib_counter

- No operating point (NaN). Cause: the toggle loops have no static solution. Fix: clr also
  holds the first stage's clock low; rshunt.
- The 16-cycle count read 769 for 257. Cause: bit 9's toggle cell holds its state only
  dynamically while its clock is low and leaked after ~64 ns. @CNTBIT9@

## sib_bbpd and sib_outbuf

- The winning output of the PMOS-input sense amplifier stalled near 0.47 V and the ratioed
  latch sat at mid-rail (clock-to-q ~145 ps). Fix: a NOR SR latch with lvt inputs.
- Buffer duty −8 % at ss with 1-fin input devices, −3.9 % with a 5-fin driver PMOS. Fix: 2+2
  fins in, 6-fin driver PMOS.
- Duty cycle follows vring: ±5 to 7 % at vring 0.45 or 0.65 V. Cause: fixed input threshold
  against a crossing at vring/2. Open.

## Logic

- Resetting the code outputs to the presets made 25 asynchronous-load flops that the cell
  library cannot map. Fix: constant reset values, presets shown through a mux until the first
  falling edge (see the analog top above).

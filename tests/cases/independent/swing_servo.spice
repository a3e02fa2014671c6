* KOSTA independent check: output swing from the small-signal gain at output
* levels held by a servo, beside benches/swing.spice (a bounded DC sweep of
* the input and the derivative of v(out)). The circuit is the bench's
* op-amp with the variant's load (XLOAD), inn at vcm. A DC-only servo holds
* out at the level of source Vlevel: Eservo drives inp through a 1 GH
* inductor with vcm + 100 (v(level) - v(out)), and a 1 F capacitor ties inp
* to the AC source Vac. At 1 Hz the inductor is 6.3 GOhm and the capacitor
* 0.16 Ohm, so inp follows Vac and the open-loop gain is v(out)/v(inp). One
* operating point and one AC point at 1 Hz per level. Each side is walked
* from 0.1 V inside its rail inward, 50 mV a level, until |gain| reaches
* swing_gain (at most 3.0 V from the rail), then the last 50 mV before that
* level again 10 mV a level. The script interpolates the level where
* |gain| = swing_gain on each side from every level run, at the operating
* point's own v(out) (not the level asked for: with a load resistor the
* output cannot reach every level).
* This deck sets reltol 1e-9 (its operating points alone, no sweep).
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice
.options reltol=1e-9

Vdd    vdd   0   {vsup}
Vss    vss   0   0
Ibias  ibias vss {ibias}
Vcm    cm    vss {vcm}
Vlevel level vss {vcm}
Eservo drive cm  level out 100
Lhold  drive inp 1G
Chold  inp   acin 1
Vac    acin  vss dc 0 ac 1
XLOAD  out   vss load
XDUT   inp cm out vdd vss ibias dut

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
* A plot of its own for the results and the walk's counters; its first
* vector, level_index, is the scale. At most 2 x (59 coarse + 4 fine)
* levels; count holds how many ran. Each analysis makes a plot of its own:
* the walk returns to this one (setplot) before it reads a counter.
setplot new
set base = $curplot
let most = 126
let level_index = vector(most)
setscale level_index
let out_dc = vector(most)
let side_of = vector(most)
let gain_re = vector(most)
let gain_im = vector(most)
let count = 0
* side 0: from vss upward; side 1: from vdd downward.
foreach side 0 1
  setplot $base
  let from = 0.1
  let sense = 1
  if $side = 1
    let from = vsup - 0.1
    let sense = -1
  end
  let k = 0
  let reached = 0
  let f = 0
  * Coarse: 50 mV a level until |gain| reaches swing_gain; then fine: the
  * four levels 10 mV apart between the last two coarse ones.
  while f < 5
    if reached = 0
      let at = from + sense*0.05*k
    else
      let at = from + sense*(0.05*(k - 1) + 0.01*f)
    end
    alter vlevel dc = $&at
    op
    let {$base}.out_dc[{$base}.count] = v(out)
    let {$base}.side_of[{$base}.count] = $side
    ac lin 1 1 1
    let {$base}.gain_re[{$base}.count] = real(v(out)/v(inp))
    let {$base}.gain_im[{$base}.count] = imag(v(out)/v(inp))
    setplot $base
    let count = count + 1
    if reached = 1
      let f = f + 1
    else
      if sqrt(gain_re[count - 1]^2 + gain_im[count - 1]^2) >= swing_gain
        let reached = 1
        let f = 1
      else
        let k = k + 1
        if k > 58
          echo Error: side $side: |gain| did not reach swing_gain within 3 V of the rail
          let f = 5
        end
      end
    end
  end
end
* Only the levels run: the first count entries.
setplot $base
let last = count - 1
let out_dc = out_dc[0,$&last]
let side_of = side_of[0,$&last]
let gain_re = gain_re[0,$&last]
let gain_im = gain_im[0,$&last]
let level_index = level_index[0,$&last]
setscale level_index
wrdata indep_swing.txt out_dc side_of gain_re gain_im
.endc
.end

* write_margin: bitline-sweep write margin of qsram_cell, judged once the word line has fallen

.include ../netlist/qsram_cell.spice
.include ../netlist/wordline_driver.spice

* A written 1 is held by femtoamperes on a node of a fraction of a femtocoulomb. With the default
* chgtol and reltol the step control strides over the latch's decision after the word line falls,
* which moved the margin by up to 40 mV, so the tolerances sit far below the cell's own. An abstol
* of 1e-18 stalled the time step at the bitline edges in some samples.
.options gmin=1e-18 abstol=1e-16 chgtol=1e-18 reltol=1e-4

.param vn0=0 vn1=0 dc_sweep=0 wl_driven=1e-3 wl_direct=1e9

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* one write cycle, wsel high for the low phase of the 100 ns clock, from the decoder's nor2 gates
vwsel wsel_source 0 pwl(0 0 50n 0 50.2n {vddh} 100n {vddh} 100.2n 0)
rwsel wsel_source wsel 1k
xdriver wsel 0 vddh wwl_driven rwl vddh 0 wordline_driver
rdriven wwl_driven wwl {wl_driven}

* The same pulse at vdd, for the margin without the boost. A word-line driver on vdd would not
* do, because its pfet_01v8 pull-up takes the line only to 0.46 V in 50 ns at tt, so the line is
* switched from the driver to this source, which has the edges of the decoder's selects. The side
* that is off sits behind 1 Gohm, which passes at most 2 nA; 1e12 stalled the time step.
vdirect wwl_direct_source 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0)
rdirect wwl_direct_source wwl {wl_direct}

* two cells of the row are here, the other 14 columns as the extracted column loads the line
cload_wwl wwl 0 {14*load_wwl}

* bitlines
* Each moves to its noise level before the word line rises and is back at vdd 2 ns after it has
* fallen.
vphase phase 0 dc 0 pwl(0 0 48n 0 48.2n 1 102n 1 102.2n 0)
vnoise0 noise0 0 {vn0}
* In the DC criterion both noises follow vnoise0, so that one sweep serves both cells.
bnoise1 noise1 0 v = {vn1} + {dc_sweep} * (v(noise0) - {vn1})

* write 0 over a stored 1: blb to the noise, bl to vdd less the noise
bblb0 blb0_source 0 v = {vdd} - ({vdd} - v(noise0)) * v(phase)
bbl0 bl0_source 0 v = {vdd} - v(noise0) * v(phase)
rblb0 blb0_source blb0 1k
rbl0 bl0_source bl0 1k
cblb0 blb0 0 {load_bl}
cbl0 bl0 0 {load_bl}
xwrite0 wwl 0 bl0 blb0 0 vdd 0 q0 qb0 q0 qb0 qsram_loop

* write 1 over a stored 0: bl to the noise, blb to vdd less the noise
bbl1 bl1_source 0 v = {vdd} - ({vdd} - v(noise1)) * v(phase)
bblb1 blb1_source 0 v = {vdd} - v(noise1) * v(phase)
rbl1 bl1_source bl1 1k
rblb1 blb1_source blb1 1k
cbl1 bl1 0 {load_bl}
cblb1 blb1 0 {load_bl}
xwrite1 wwl 0 bl1 blb1 0 vdd 0 q1 qb1 q1 qb1 qsram_loop

.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0
.nodeset v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0

.control
save v(q0) v(qb0) v(q1) v(qb1)
let supply = @vdd[dc]
let boost = @vddh[dc]
let quarter = supply / 4
echo search case vn supply q_before qb_before q_mid qb_mid q_end qb_end > write_margin.trials

* Two bisections, each running write 0 and write 1 side by side: the word line at vddh, then at
* vdd. A search first writes with full bitlines, and a case that fails there is not searched.
* The state is read at 45 ns, 250 us and 1 ms. A final state that is unclear ends the searches,
* and the measurement fails the sample on it and on a state that moved after 250 us. At ss a
* settle of 100 us left such trials in half the samples; 1 ms and 5 ms gave the same margins.
let search = 0
let undecided = 0
while search lt 2
  if search eq 0
    let steps = 7
  else
    alterparam wl_driven = 1e9
    alterparam wl_direct = 200
    let steps = 4
  end
  let lo0 = 0
  let hi0 = supply
  let lo1 = 0
  let hi1 = supply
  let open0 = 1
  let open1 = 1
  let vn0 = 0
  let vn1 = 0
  let step = 0
  while step le steps
    alterparam vn0 = $&vn0
    alterparam vn1 = $&vn1
    reset
    tran 50u 1m

    * levels at fixed times, linear between the time points kept
    let at = 45n
    let after = mean(time lt at) * length(time)
    let share = (at - time[after - 1]) / (time[after] - time[after - 1])
    let q0_before = v(q0)[after - 1] + share * (v(q0)[after] - v(q0)[after - 1])
    let qb0_before = v(qb0)[after - 1] + share * (v(qb0)[after] - v(qb0)[after - 1])
    let q1_before = v(q1)[after - 1] + share * (v(q1)[after] - v(q1)[after - 1])
    let qb1_before = v(qb1)[after - 1] + share * (v(qb1)[after] - v(qb1)[after - 1])
    let at = 250u
    let after = mean(time lt at) * length(time)
    let share = (at - time[after - 1]) / (time[after] - time[after - 1])
    let q0_mid = v(q0)[after - 1] + share * (v(q0)[after] - v(q0)[after - 1])
    let qb0_mid = v(qb0)[after - 1] + share * (v(qb0)[after] - v(qb0)[after - 1])
    let q1_mid = v(q1)[after - 1] + share * (v(q1)[after] - v(q1)[after - 1])
    let qb1_mid = v(qb1)[after - 1] + share * (v(qb1)[after] - v(qb1)[after - 1])
    let last = length(time) - 1
    let q0_end = v(q0)[last]
    let qb0_end = v(qb0)[last]
    let q1_end = v(q1)[last]
    let qb1_end = v(qb1)[last]
    echo $&search 0 $&vn0 $&supply $&q0_before $&qb0_before $&q0_mid $&qb0_mid $&q0_end $&qb0_end >> write_margin.trials
    echo $&search 1 $&vn1 $&supply $&q1_before $&qb1_before $&q1_mid $&qb1_mid $&q1_end $&qb1_end >> write_margin.trials

    * steer by the final state; the measurement judges every reading again
    let written0 = q0_end - qb0_end gt quarter
    let kept0 = qb0_end - q0_end gt quarter
    let written1 = qb1_end - q1_end gt quarter
    let kept1 = q1_end - qb1_end gt quarter
    if open0 eq 1
      if written0 eq 1
        let lo0 = vn0
      else
        let hi0 = vn0
        if step eq 0
          let open0 = 0
        end
      end
      if written0 + kept0 eq 0
        let undecided = 1
      end
    end
    if open1 eq 1
      if written1 eq 1
        let lo1 = vn1
      else
        let hi1 = vn1
        if step eq 0
          let open1 = 0
        end
      end
      if written1 + kept1 eq 0
        let undecided = 1
      end
    end
    if undecided eq 1
      break
    end
    if open0 + open1 eq 0
      break
    end
    if open0 eq 1
      let vn0 = (lo0 + hi0) / 2
    end
    if open1 eq 1
      let vn1 = (lo1 + hi1) / 2
    end
    let step = step + 1
  end
  if undecided eq 1
    break
  end
  let search = search + 1
end

* DC criterion of the word line held at vddh, swept down from reversed drive through the
* crossing of the bitlines, where the pinned nodes cross
alterparam wl_driven = 1e-3
alterparam wl_direct = 1e9
alterparam dc_sweep = 1
reset
alter vwsel dc = $&boost
alter vphase dc = 1
let top = 0.75 * supply
let bottom = 0.25 * supply
dc vnoise0 $&top $&bottom -2.5m
wrdata write_margin_dc.dat v(q0) v(qb0) v(q1) v(qb1)
quit 0
.endc
.end

* NICOP clock buffer: whole pulses, non-overlap, stagger, settling, edge current, disable
*
* One nicop_clkbuf on its own supply, 20 MHz clock (rising edges at 10 ns + k*50 ns). Each plate
* carries a pump stage (2 pF cap_cmim to a node held near 1.5 V by 34 pF and rhigh), its 100 fF
* bottom plate and 40 fF of wire. Clock and EN come through 1 kOhm into kit buffers, CMP through
* a kit buffer. EN rises at 0.1 us, the ready counter opens at about 0.9 us, EN falls at 4.80 us.
*
* Steady clocking, CMP low, 1.10-1.50 us (eight periods):
*   gap_min_ns     last plate of a phase below VDD/2 to the other phase's first plate above VDD/2, both ways
*   stagger_ns     F3 after F1 and F4 after F2 at VDD/2, rising, the larger
*   fall_skew_ns   F1 to F3 and F2 to F4 at VDD/2, falling, the larger
*   settle_fK_ns   plate K from 5 % to 95 % of VDD (about 3 tau), slower of rise and fall
*   settle_ns      the largest of the four
*   ipeak_ma       highest supply current of the block (its own source, buffers apart)
*   share_fK       plate K's charge-control PMOS's Vds over the drop from VDD to the plate, when
*                  the plate rises through 90 %: its part of the on-resistance, the lowest of
*                  eight rising edges
*   share_pk_fK    the same when plate K's current first reaches 98 % of its peak in that edge
* CMP sweep in time, 1.51-4.70 us: CMP rises at 1.51 us + j*406.25 ns (j = 0..7), stays high four
* periods (200 ns) and low four periods plus 6.25 ns (period/8), so its 8 rising edges fall at
* 0, 6.25, ... 43.75 ns after a clock rising edge, and its 8 falling edges too:
*   pulse_min_ns   narrowest high pulse at VDD/2 on any plate, over the whole sweep, that ends
*                  within 150 ns after one of the 16 CMP edges (a pulse rising more than 100 ns
*                  before that edge counts from 100 ns before it)
* Disabled, 4.95-5.00 us:
*   plates_off_max highest plate
*   enb_off_min    lowest ENB
* A figure whose search finds no edge reads 1e3 (or -1e3 where a low value fails) with a FAIL line;
* a measure that finds nothing at all makes signoff reject the run.

.include ../spice/nicop.spice

* stage capacitor of the pump, its node held by a large MIM and fed through rhigh
.subckt plate_load F VSS NB
xc N F cap_cmim w=36.5u l=36.5u
xhold N VSS cap_cmim w=150u l=150u
xfeed NB N VSS rhigh w=0.5u l=50u
xbottom F VSS cparasitic c=100f
xwire F VSS cparasitic c=40f
.ends plate_load

* supplies: the block alone on vvdd0, the kit buffers on vdrv
* Both rise from 0 in 5 ns: from full supplies the operating point fails at ss_cold.
vvdd0 vdd0 0 pwl(0 0 5n {vdd})
vdrv vdrv 0 pwl(0 0 5n {vdd})
vnode nb 0 1.5

* clock and enable through 1 kOhm into kit buffers
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clkr 1k
xbclk ck clkr vdrv 0 sg13g2_buf_2
xwck ck 0 cparasitic c=60f
ven ens 0 pwl(0 0 100n 0 100.5n {vdd} 4.8u {vdd} 4.8005u 0)
ren ens enr 1k
xben en enr vdrv 0 sg13g2_buf_2
xwen en 0 cparasitic c=80f

* CMP: rise j at 1510 ns + j*406.25 ns, fall 200 ns later, j = 0..7
vcmp cmps 0 pwl(0 0 1510n 0 1510.5n {vdd} 1710n {vdd} 1710.5n 0
+ 1916.25n 0 1916.75n {vdd} 2116.25n {vdd} 2116.75n 0
+ 2322.5n 0 2323n {vdd} 2522.5n {vdd} 2523n 0
+ 2728.75n 0 2729.25n {vdd} 2928.75n {vdd} 2929.25n 0
+ 3135n 0 3135.5n {vdd} 3335n {vdd} 3335.5n 0
+ 3541.25n 0 3541.75n {vdd} 3741.25n {vdd} 3741.75n 0
+ 3947.5n 0 3948n {vdd} 4147.5n {vdd} 4148n 0
+ 4353.75n 0 4354.25n {vdd} 4553.75n {vdd} 4554.25n 0)
rcmp cmps cmpr 1k
xbcmp cmp cmpr vdrv 0 sg13g2_buf_1

xdut ck cmp en reg f1 f2 f3 f4 g1l k1 k2 k3 enb vdd0 0 nicop_clkbuf

* plate loads, each behind an ammeter for its charging current
vm1 f1 f1m 0
xl1 f1m 0 nb plate_load
vm2 f2 f2m 0
xl2 f2m 0 nb plate_load
vm3 f3 f3m 0
xl3 f3m 0 nb plate_load
vm4 f4 f4m 0
xl4 f4m 0 nb plate_load
xwcmp cmp 0 cparasitic c=20f
xwreg reg 0 cparasitic c=20f
xwenb enb 0 cparasitic c=30f
* G1L feeds the source of switch 1's gate-inverter NMOS in the pump: its wire and that junction
xwg1l g1l 0 cparasitic c=30f
* each turn-off kick drives a 5 um MIM into a switch gate of about 40 fF: the MIM to ground here
xlk1 k1 0 cap_cmim w=5u l=5u
xlk2 k2 0 cap_cmim w=5u l=5u
xlk3 k3 0 cap_cmim w=5u l=5u

.save i(vvdd0) v(vdd0) v(f1) v(f2) v(f3) v(f4) v(enb) v(cmp) v(ck) v(en)
.save i(vm1) i(vm2) i(vm3) i(vm4) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4)
* 5 ns step limit between edges; the edges set their own steps (in a 4.97 us form of this deck at
* tt, 1 ns and 5 ns limits gave the same figures within 2 ps and 0.1 %, at 168 and 155 CPU seconds)
.tran 1n 5.02u 0 5n

.control
run
let vs = 0
meas tran vs avg v(vdd0) from=1.1u to=1.5u
let vh = 0.5*vs
let v05 = 0.05*vs
let v95 = 0.95*vs
let ta = 1.1e-6
let tb = 1.5e-6

* steady clocking: non-overlap both ways, stagger and fall skew, eight periods
let gap_min_ns = 1e3
let stagger_ns = -1e3
let fall_skew_ns = -1e3
let k = 1
while k <= 8
* F3 and F4 are searched from 20 ns before F1 and F2, so each pair is one edge wherever the
* window starts, and a lead of F3 or F4 reads negative
  let t1f = -1
  let t2f = -1
  let t1r = -1
  let t2r = -1
  meas tran t1f when v(f1)=$&vh fall=$&k from=$&ta to=$&tb
  meas tran t2f when v(f2)=$&vh fall=$&k from=$&ta to=$&tb
  meas tran t1r when v(f1)=$&vh rise=$&k from=$&ta to=$&tb
  meas tran t2r when v(f2)=$&vh rise=$&k from=$&ta to=$&tb
  let t3f = -1
  let t4f = -1
  let t3r = -1
  let t4r = -1
  if t1f > 0 & t2f > 0 & t1r > 0 & t2r > 0
    let ts = t1f - 20e-9
    meas tran t3f when v(f3)=$&vh fall=1 from=$&ts
    let ts = t2f - 20e-9
    meas tran t4f when v(f4)=$&vh fall=1 from=$&ts
    let ts = t1r - 20e-9
    meas tran t3r when v(f3)=$&vh rise=1 from=$&ts
    let ts = t2r - 20e-9
    meas tran t4r when v(f4)=$&vh rise=1 from=$&ts
  end
  if t1f < 0 | t3f < 0 | t2f < 0 | t4f < 0 | t1r < 0 | t3r < 0 | t2r < 0 | t4r < 0
    echo "FAIL steady clocking: edge $&k missing"
    let gap_min_ns = -1e3
    let stagger_ns = 1e3
    let fall_skew_ns = 1e3
    break
  end

* phase 1 down to phase 2 up; the other phase's edge is searched from 20 ns before, so an overlap reads negative
  let td = (t1f + t3f + abs(t1f - t3f))/2
  let tu2 = -1
  let tu4 = -1
  let ts = td - 20e-9
  meas tran tu2 when v(f2)=$&vh rise=1 from=$&ts
  meas tran tu4 when v(f4)=$&vh rise=1 from=$&ts
  if tu2 < 0 | tu4 < 0
    echo "FAIL steady clocking: phase 2 rise $&k missing"
    let gap_min_ns = -1e3
    let stagger_ns = 1e3
    let fall_skew_ns = 1e3
    break
  end
  let gap = ((tu2 + tu4 - abs(tu2 - tu4))/2 - td)*1e9
  if gap < gap_min_ns
    let gap_min_ns = gap
  end

* phase 2 down to phase 1 up
  let td = (t2f + t4f + abs(t2f - t4f))/2
  let tu1 = -1
  let tu3 = -1
  let ts = td - 20e-9
  meas tran tu1 when v(f1)=$&vh rise=1 from=$&ts
  meas tran tu3 when v(f3)=$&vh rise=1 from=$&ts
  if tu1 < 0 | tu3 < 0
    echo "FAIL steady clocking: phase 1 rise $&k missing"
    let gap_min_ns = -1e3
    let stagger_ns = 1e3
    let fall_skew_ns = 1e3
    break
  end
  let gap = ((tu1 + tu3 - abs(tu1 - tu3))/2 - td)*1e9
  if gap < gap_min_ns
    let gap_min_ns = gap
  end

  let s = (t3r - t1r)*1e9
  if s > stagger_ns
    let stagger_ns = s
  end
  let s = (t4r - t2r)*1e9
  if s > stagger_ns
    let stagger_ns = s
  end
  let s = abs(t3f - t1f)*1e9
  if s > fall_skew_ns
    let fall_skew_ns = s
  end
  let s = abs(t4f - t2f)*1e9
  if s > fall_skew_ns
    let fall_skew_ns = s
  end
  let k = k + 1
end

* settling of each plate, 5 % to 95 % either way, eight edges each way
let settle_ns = -1e3
foreach p f1 f2 f3 f4
  let st = -1e3
  let k = 1
  while k <= 8
    let t5 = -1
    let t95 = -1
    meas tran t5 when v({$p})=$&v05 rise=$&k from=$&ta to=$&tb
    if t5 < 0
      echo "FAIL settling: $p rise $&k missing"
      let st = 1e3
      break
    end
    meas tran t95 when v({$p})=$&v95 rise=1 from=$&t5
    if t95 < 0
      echo "FAIL settling: $p rise $&k never reaches 95 %"
      let st = 1e3
      break
    end
    if (t95 - t5)*1e9 > st
      let st = (t95 - t5)*1e9
    end
    let t5 = -1
    let t95 = -1
    meas tran t95 when v({$p})=$&v95 fall=$&k from=$&ta to=$&tb
    if t95 < 0
      echo "FAIL settling: $p fall $&k missing"
      let st = 1e3
      break
    end
    meas tran t5 when v({$p})=$&v05 fall=1 from=$&t95
    if t5 < 0
      echo "FAIL settling: $p fall $&k never reaches 5 %"
      let st = 1e3
      break
    end
    if (t5 - t95)*1e9 > st
      let st = (t5 - t95)*1e9
    end
    let k = k + 1
  end
  let settle_{$p}_ns = st
  if st > settle_ns
    let settle_ns = st
  end
end

* edge current of the block
let idd0 = -i(vvdd0)
let ipk = 1
meas tran ipk max idd0 from=$&ta to=$&tb
let ipeak_ma = ipk*1e3

* charge-control share of each plate's rising edge, eight edges
let v90 = 0.9*vs
foreach k 1 2 3 4
  let ip = i(vm{$k})
  let dcc = vs - v(xdut.s{$k})
  let dpath = vs - v(f{$k})
  let sh = 1e3
  let shpk = 1e3
  let j = 1
  while j <= 8
    let t5 = -1
    meas tran t5 when v(f{$k})=$&v05 rise=$&j from=$&ta to=$&tb
    if t5 < 0
      echo "FAIL share: f$k rise $&j missing"
      let sh = -1e3
      let shpk = -1e3
      break
    end
    let t90 = -1
    meas tran t90 when v(f{$k})=$&v90 rise=1 from=$&t5
    let t0 = t5 - 2e-9
    let t1 = t5 + 20e-9
    let ipm = -1
    meas tran ipm max ip from=$&t0 to=$&t1
    let i98 = 0.98*ipm
    let tpk = -1
    meas tran tpk when ip=$&i98 rise=1 from=$&t0 to=$&t1
    if t90 < 0 | tpk < 0
      echo "FAIL share: f$k rise $&j has no 90 % point or no current peak"
      let sh = -1e3
      let shpk = -1e3
      break
    end
    let a = 0
    let b = 1
    meas tran a find dcc at=$&t90
    meas tran b find dpath at=$&t90
    if a/b < sh
      let sh = a/b
    end
    let a = 0
    let b = 1
    meas tran a find dcc at=$&tpk
    meas tran b find dpath at=$&tpk
    if a/b < shpk
      let shpk = a/b
    end
    let j = j + 1
  end
  let share_f{$k} = sh
  let share_pk_f{$k} = shpk
end

* CMP sweep: every high pulse that ends within 150 ns after a CMP edge; a pulse whose rise lies
* more than 100 ns before the edge counts from there. Every edge must see at least one pulse end
* (the phase that was high when the clock stops or restarts falls within 150 ns).
* No measure here may find nothing (signoff rejects the run): each fall is searched with no end
* of window, and every plate still clocks for two periods after the last window (EN falls at
* 4.80 us), so a next fall exists; the rise is searched from the steady window on, which holds
* rises of every plate.
let pulse_min_ns = 1e3
foreach j 0 1 2 3 4 5 6 7
  foreach e 0 1
    let te = 1.51e-6 + $j*406.25e-9 + $e*200e-9
    let tw0 = te - 100e-9
    let tw1 = te + 150e-9
    let npulse = 0
    foreach p f1 f2 f3 f4
      let tx = te
      let k = 1
      while k <= 10
        let tf = 1
        meas tran tf when v({$p})=$&vh fall=1 from=$&tx
        if tf > tw1
          break
        end
        let tr = 1
        meas tran tr when v({$p})=$&vh rise=last from=$&ta to=$&tf
        if tr > tf
          echo "FAIL CMP sweep: no rise of $p before its fall at $&tf s"
          let pulse_min_ns = -1e3
        end
        if tr < tw0
          let tr = tw0
        end
        let w = (tf - tr)*1e9
        let npulse = npulse + 1
        if w < pulse_min_ns
          let pulse_min_ns = w
          echo "narrowest so far: CMP edge $j/$e at $&te s, plate $p, $&w ns"
        end
        let tx = tf + 1e-9
        let k = k + 1
      end
    end
    if npulse < 1
      echo "FAIL CMP sweep: no plate pulse ends after CMP edge $j/$e at $&te s"
      let pulse_min_ns = -1e3
    end
  end
end

* disabled
let plates_off_max = -1e3
foreach p f1 f2 f3 f4
  let vm = 1e3
  meas tran vm max v({$p}) from=4.95u to=5u
  if vm > plates_off_max
    let plates_off_max = vm
  end
end
let enb_off_min = -1e3
meas tran enb_off_min min v(enb) from=4.95u to=5u

print gap_min_ns stagger_ns fall_skew_ns
print settle_f1_ns settle_f2_ns settle_f3_ns settle_f4_ns settle_ns
print ipeak_ma pulse_min_ns plates_off_max enb_off_min
print share_f1 share_f2 share_f3 share_f4
print share_pk_f1 share_pk_f2 share_pk_f3 share_pk_f4
.endc

.end

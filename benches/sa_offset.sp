* sa_offset: the sense amplifier alone, with its real load and ML-like input
* Figures (schematic or extracted row, as signoff supplies the cells):
*   offset_mv    INP - INN at which FLAG flips (positive: INP must exceed INN by that much to
*                read match), by bisection at the real rows' reference VREF = vdd - 0.25 V,
*                one strobe after a strobe that set FLAG = 0
*   offset_hyst_mv  the same after a strobe that set FLAG = 1, less offset_mv (the memory of
*                the previous decision left in the amplifier, e.g. state-dependent loads)
*   flag_glitch_mv  the largest move of FLAG away from its held value when a strobe with 120 mV
*                in repeats the previous decision (both signs)
*   kick_mv      largest disturbance the strobe puts on the ML-like input while SAE is high
*                (the evaluation, where it moves the decision), with the ML source impedance
*                of a held ML (keeper only, 100 kOhm)
*   kick_reset_mv  the same in the 0.6 ns after SAE falls (after the decision is latched)
*   resolve_ps   SAE 50% to FLAG 50% with 120 mV in, at VREF, the slower of both signs
*   resolve_lo_ps, resolve_hi_ps  the same at the replica references VREF_LO = VREF - 0.2 V and
*                VREF_HI = VREF + 0.145 V (INP clipped at vdd)
* Bench parts (plain R and C, not IP): supply through 1 Ohm; SAE from a 50 ps edge through
* 200 Ohm; INP from a source through R_ML into 45 fF (13 fF ML wire estimate plus 16 cells' and
* ml_pre's drains); INN from the reference through 1 kOhm into 2 pF, the macro's decoupling.
* vdd comes from signoff; run alone, add `.param vdd=1.2` and the models.

.param vroff = 0.25
.param vdif = 0
.param vpre = -0.1
.param rml = 5k
.param tst = 6n
.param inpflat = 0
.param vtop = {vdd}
.csparam vdd = {vdd}

* supply: ramp from 0, then held; 1 Ohm source impedance
VSUP vsup 0 PWL(0 0 1n {vdd})
RSUP vsup VDD 1
VGND VSS 0 0

* reference: a bench source that tracks the supply setting, already on at t = 0 (the 1 kOhm,
* 2 pF decoupling would otherwise take 10 ns to settle), through 1 kOhm into the 2 pF decoupling
VREF vrs 0 {vdd - vroff}
RREF vrs INN 1k
CREF INN 0 2p

* ML-like input: the preset difference vpre until 3.2 ns, then the trial difference vdif;
* inpflat = 1 starts it at its value (a held ML, whose slow source must not drift at the strobe)
VINP vip 0 PWL(0 {inpflat * min(vdd - vroff + vpre, vtop)} 1n {min(vdd - vroff + vpre, vtop)} 3.2n {min(vdd - vroff + vpre, vtop)}
+ 3.25n {min(vdd - vroff + vdif, vtop)})
RML vip INP {rml}
CML INP 0 45f

* strobe: a preset strobe at 2 ns, the trial strobe at tst (6 ns), 1 ns high, 50 ps edges
VSAE vsae 0 PWL(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 {tst} 0 {tst + 50p} {vdd} {tst + 1n} {vdd}
+ {tst + 1.05n} 0)
RSAE vsae SAE 200

XSA INP INN SAE FLAG VDD VSS sa
* FLAG's load: the pin wire (about 10 fF) and one kit buffer input
CFLAG FLAG 0 10f
XBUF FLAGO FLAG VDD VSS sg13g2_buf_1
CBUF FLAGO 0 2f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(flag) v(inp) v(inn) v(sae)
* every vector the search updates lives in the const plot, made before the first run
let lo = -0.1
let hi = 0.1
let mid = 0
let ok = 1
let half = vdd / 2
let k = 0
let j = 0
let res = vector(6)
let roff = vector(3)
let roff[0] = 0.25
let roff[1] = 0.45
let roff[2] = 0.105
let sgn = vector(2)
let sgn[0] = 0.12
let sgn[1] = -0.12
let kick = 0
let glitch = 0
let kickr = 0
let ix = 0
let i2 = 0

* ---- offset: check both ends, then bisect; FLAG preset to 0 (then to 1) by a strobe at -+100 mV
let pre = vector(2)
let pre[0] = -0.1
let pre[1] = 0.1
let offs = vector(2)
let ip = 0
while const.ip < 2
  let const.ix = const.ip
  let pv = const.pre[const.ix]
  alterparam rml = 5k
  alterparam vpre = $&pv
  alterparam vdif = 0.1
  reset
  tran 2p 7n
  let fl = -1
  meas tran fl find v(flag) at=6.95n
  if fl < const.half
    echo "sa_offset: FLAG stays 0 at +100 mV: offset out of range"
    let const.ok = 0
  end
  alterparam vdif = -0.1
  reset
  tran 2p 7n
  let fl = -1
  meas tran fl find v(flag) at=6.95n
  if fl > const.half
    echo "sa_offset: FLAG reads 1 at -100 mV: offset out of range"
    let const.ok = 0
  end
  if fl < -0.5
    let const.ok = 0
  end
  let const.lo = -0.1
  let const.hi = 0.1
  let const.k = 0
  while const.k < 10
    let const.mid = (const.lo + const.hi) / 2
    let tmp = const.mid
    alterparam vdif = $&tmp
    reset
    tran 2p 7n
    let fl = -1
    meas tran fl find v(flag) at=6.95n
    if fl < -0.5
      let const.ok = 0
    end
    if fl > const.half
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    let const.k = const.k + 1
  end
  let const.offs[const.ix] = (const.lo + const.hi) / 2
  let const.ip = const.ip + 1
end

* ---- glitch: the previous decision repeated, 120 mV in, both signs; FLAG's largest excursion
let const.j = 0
while const.j < 2
  let const.ix = const.j
  let sv = const.sgn[const.ix]
  alterparam vpre = $&sv
  alterparam vdif = $&sv
  reset
  tran 2p 7.2n
  let gmin = -1
  let gmax = -1
  meas tran gmin min v(flag) from=5.9n to=7.2n
  meas tran gmax max v(flag) from=5.9n to=7.2n
  if gmin < -0.5
    let const.ok = 0
  end
  if gmax < -0.5
    let const.ok = 0
  end
  if const.j = 0
    let g = const.vdd - gmin
  else
    let g = gmax
  end
  if g > const.glitch
    let const.glitch = g
  end
  let const.j = const.j + 1
end

* ---- resolve time at VREF, VREF_LO and VREF_HI, both signs, FLAG preset to the other side
let const.j = 0
while const.j < 3
  let const.ix = const.j
  let rv = const.roff[const.ix]
  alterparam vroff = $&rv
  alterparam vpre = -0.12
  alterparam vdif = 0.12
  reset
  tran 2p 7.2n
  let tr = -1
  meas tran tr trig v(sae) val=$&const.half rise=2 targ v(flag) val=$&const.half td=5.9n rise=1
  if tr < 0
    let const.ok = 0
  end
  let const.i2 = 2 * const.ix
  let const.res[const.i2] = tr
  alterparam vpre = 0.12
  alterparam vdif = -0.12
  reset
  tran 2p 7.2n
  let tf = -1
  meas tran tf trig v(sae) val=$&const.half rise=2 targ v(flag) val=$&const.half td=5.9n fall=1
  if tf < 0
    let const.ok = 0
  end
  let const.i2 = 2 * const.ix + 1
  let const.res[const.i2] = tf
  let const.j = const.j + 1
end

* ---- kick: a held ML (100 kOhm source), 120 mV above and below VREF, strobe at 12 ns
alterparam vroff = 0.25
alterparam rml = 100k
alterparam inpflat = 1
alterparam tst = 12n
let const.j = 0
while const.j < 2
  let const.ix = const.j
  let sv = const.sgn[const.ix]
  alterparam vpre = $&sv
  alterparam vdif = $&sv
  reset
  tran 2p 13.7n
  let v0 = -1
  let vmin = -1
  let vmax = -1
  let wmin = -1
  let wmax = -1
  meas tran v0 find v(inp) at=11.95n
  meas tran vmin min v(inp) from=11.95n to=13.0n
  meas tran vmax max v(inp) from=11.95n to=13.0n
  meas tran wmin min v(inp) from=13.0n to=13.6n
  meas tran wmax max v(inp) from=13.0n to=13.6n
  if v0 < -0.5
    let const.ok = 0
  end
  if vmin < -0.5
    let const.ok = 0
  end
  if vmax < -0.5
    let const.ok = 0
  end
  if wmin < -0.5
    let const.ok = 0
  end
  if wmax < -0.5
    let const.ok = 0
  end
  if v0 - vmin > const.kick
    let const.kick = v0 - vmin
  end
  if vmax - v0 > const.kick
    let const.kick = vmax - v0
  end
  if v0 - wmin > const.kickr
    let const.kickr = v0 - wmin
  end
  if wmax - v0 > const.kickr
    let const.kickr = wmax - v0
  end
  let const.j = const.j + 1
end

if const.ok > 0
  let offset_mv = 1000 * const.offs[0]
  let offset_hyst_mv = 1000 * (const.offs[1] - const.offs[0])
  let flag_glitch_mv = 1000 * const.glitch
  let kick_mv = 1000 * const.kick
  let kick_reset_mv = 1000 * const.kickr
  let resolve_ps = 1e12 * vecmax(const.res[0,1])
  let resolve_lo_ps = 1e12 * vecmax(const.res[2,3])
  let resolve_hi_ps = 1e12 * vecmax(const.res[4,5])
  print offset_mv
  print offset_hyst_mv
  print flag_glitch_mv
  print kick_mv
  print kick_reset_mv
  print resolve_ps
  print resolve_lo_ps
  print resolve_hi_ps
else
  echo "Error: sa_offset: a measurement failed; no figures"
end
.endc
.end

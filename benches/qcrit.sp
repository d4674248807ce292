*-----------------------------------------------------------------------
* qcrit.sp : critical charge of a plain pair and strike charge
*-----------------------------------------------------------------------
* A cross-coupled inverter pair with the W and L of the widest C-element
* data transistors of dsrl_bit (CE3 and CE5); the clock devices are not
* data transistors, however wide. A double-exponential strike
* (0.1 ps rise, 3.0 ps fall) hits node q (at 1, pulled to VSS) or node qb
* (at 0, pushed from VDD). The charge is searched as a fraction of the
* committed qstrike, so the same deck checks the committed value.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include strike_charge.sp
.param vdd = 1.2
.options method=gear reltol=1e-4

*-----------------------------------------------------------------------
* Pair sizes
*-----------------------------------------------------------------------
.param wp_pair = 1.5u
.param wn_pair = 0.75u
.param l_pair  = 0.13u

*-----------------------------------------------------------------------
* Strike controls
*-----------------------------------------------------------------------
* frac: strike charge over qstrike; hit_q selects the struck node.
.param frac   = 1
.param hit_q  = 1
.param tstrike = 200p

*-----------------------------------------------------------------------
* Supply
*-----------------------------------------------------------------------
Vdd  vdd  0 {vdd}

* carries qstrike (in fC) into the control section
Vqref qref 0 {qstrike*1e15}

*-----------------------------------------------------------------------
* Plain pair
*-----------------------------------------------------------------------
XMP1 q  qb vdd vdd sg13_lv_pmos w={wp_pair} l={l_pair} ng=1 m=1 as={wp_pair*0.34e-6} ad={wp_pair*0.34e-6} ps={2*(wp_pair+0.34e-6)} pd={2*(wp_pair+0.34e-6)}
XMN1 q  qb 0   0   sg13_lv_nmos w={wn_pair} l={l_pair} ng=1 m=1 as={wn_pair*0.34e-6} ad={wn_pair*0.34e-6} ps={2*(wn_pair+0.34e-6)} pd={2*(wn_pair+0.34e-6)}
XMP2 qb q  vdd vdd sg13_lv_pmos w={wp_pair} l={l_pair} ng=1 m=1 as={wp_pair*0.34e-6} ad={wp_pair*0.34e-6} ps={2*(wp_pair+0.34e-6)} pd={2*(wp_pair+0.34e-6)}
XMN2 qb q  0   0   sg13_lv_nmos w={wn_pair} l={l_pair} ng=1 m=1 as={wn_pair*0.34e-6} ad={wn_pair*0.34e-6} ps={2*(wn_pair+0.34e-6)} pd={2*(wn_pair+0.34e-6)}

*-----------------------------------------------------------------------
* Initial state and strikes
*-----------------------------------------------------------------------
* A 100 ps set pulse puts q at 1 whatever the operating point chose.
Iset vdd q PWL(0 0 10p 100u 100p 100u 110p 0)

Isq  q   0  EXP(0 {hit_q*frac*qstrike/2.9e-12}     {tstrike} 0.1p {tstrike} 3p)
Isqb vdd qb EXP(0 {(1-hit_q)*frac*qstrike/2.9e-12} {tstrike} 0.1p {tstrike} 3p)

* ngspice sets no breakpoint at an EXP onset; these PWL corners force
* short steps at the strike.
Vbreak break 0 PWL(0 0 {tstrike} 0 {tstrike+0.1p} 1m {tstrike+0.5p} 0 {tstrike+2p} 1m {tstrike+6p} 0)
Rbreak break 0 1k

*-----------------------------------------------------------------------
* Search
*-----------------------------------------------------------------------
.control
set num_threads=1
save v(q) v(vdd) v(qref)
set failed = 0

* one struck node per pass: hit_q = 1 strikes q (at 1), 0 strikes qb (at 0)
set crit_q  = 0
set crit_qb = 0
foreach side 1 0
  alterparam hit_q = $side
  set lo = 0
  set hi = 2

  * bracket check: frac = 2 must flip the pair
  alterparam frac = 2
  reset
  tran 1p 1.2n
  let vq = -1
  meas tran vq find v(q) at=1.2n
  if vq < 0
    set failed = 1
  end
  if vq > 0.5 * v(vdd)[0]
    echo "qcrit: frac = 2 does not flip the pair (hit_q = $side)"
    set failed = 1
  end
  destroy all

  * bisection on frac, at most 24 steps, to 0.5 %
  let step = 0
  repeat 24
    let mid = ($lo + $hi) / 2
    set mids = "$&mid"
    alterparam frac = $mids
    reset
    tran 1p 1.2n
    let vq = -1
    meas tran vq find v(q) at=1.2n
    if vq < 0
      set failed = 1
    end
    if vq < 0.5 * v(vdd)[0]
      set hi = "$mids"
    else
      set lo = "$mids"
    end
    destroy all
    let width = ($hi - $lo) / $hi
    if width < 0.005
      break
    end
  end
  if $side = 1
    set crit_q = "$hi"
  else
    set crit_qb = "$hi"
  end
  let width = ($hi - $lo) / $hi
  if width >= 0.005
    echo "qcrit: bisection did not converge (hit_q = $side)"
    set failed = 1
  end
  echo "qcrit: critical fraction $hi (hit_q = $side)"
end

* critical fraction: the smaller of the two nodes
let fq  = $crit_q
let fqb = $crit_qb
let fcrit = fq
if fqb < fq
  let fcrit = fqb
end
set fcrits = "$&fcrit"

* one run at the committed qstrike on the weaker node
if fqb < fq
  alterparam hit_q = 0
else
  alterparam hit_q = 1
end
alterparam frac = 1
reset
tran 1p 1.2n
let vq = -1
meas tran vq find v(q) at=1.2n
if vq < 0
  set failed = 1
end

let qstrike_fc   = v(qref)[0]
let qcrit_fc     = qstrike_fc * $fcrits
let charge_ratio = 1 / $fcrits
let pair_flips   = 0
if vq < 0.5 * v(vdd)[0]
  let pair_flips = 1
end

if $failed = 1
  echo "qcrit: a measurement failed"
  quit 1
end
print qcrit_fc qstrike_fc charge_ratio pair_flips
quit 0
.endc

.end

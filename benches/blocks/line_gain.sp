* kt_delay_line lock vctrl, gain, pulse width and power per band
.include header.spice
.include line_bench.sp
.options method=trap abstol=1e-10 vntol=1e-5

.control
set num_threads=1
setplot const
let nfail = 0
let target = 13.333e-9

op
let vx = v(vdd)
set vddv = "$&vx"
let vx = v(vdd)/2
set vh = "$&vx"
setplot const
destroy all
set tstop = 70n

foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
  if $b0 > 0
    alter vb0 dc = $vddv
  else
    alter vb0 dc = 0
  end
  if $b1 > 0
    alter vb1 dc = $vddv
  else
    alter vb1 dc = 0
  end
  if $b2 > 0
    alter vb2 dc = $vddv
  else
    alter vb2 dc = 0
  end
  let code = 4*$b2 + 2*$b1 + $b0
  set code = "$&code"

  * secant on ln D from two starting points, then 10 mV either side
  let va = 0
  let da = 0
  let vb = 0
  let db = 0
  let vstart = 0.78
  let retry = 0
  let vn = vstart
  let iter = 0
  let bad = 0
  let vlock = 0
  let pwl = 0
  let pml = 0
  while iter < 6
    if iter = 1
      let vn = vstart + 0.12
    end
    if iter > 1
      let vn = vb + (ln(target) - ln(db))*(vb - va)/(ln(db) - ln(da))
    end
    if iter = 4
      let vlock = vb + (ln(target) - ln(db))*(vb - va)/(ln(db) - ln(da))
      let vn = vlock - 0.01
    end
    if iter = 5
      let vn = vlock + 0.01
    end
    if vn < 0.45
      let vn = 0.45
    end
    if vn > 1.3
      let vn = 1.3
    end
    set vnv = "$&vn"
    alter vctl dc = $vnv
    tran 33p $tstop 0 33p

    let t0 = -1
    meas tran t0 when v(mon0)=$vh rise=3
    let tprev = t0
    let ok = 1
    if t0 < 0
      let ok = 0
    end
    let k = 1
    while k < 9
      if ok > 0
        let tk = -1
        meas tran tk when v(mon$&k)=$vh rise=1 td=$&tprev
        if tk < 0
          let ok = 0
        else
          let tprev = tk
        end
      end
      let k = k + 1
    end
    let pw = -1
    if ok > 0
      let t2 = -1
      let tf = -1
      let tr = -1
      meas tran t2 when v(mon2)=$vh rise=1 td=$&t0
      meas tran tf when v(pb4)=$vh fall=1 td=$&t2
      meas tran tr when v(pb4)=$vh rise=1 td=$&tf
      if tf > 0
        if tr > tf
          let pw = tr - tf
        end
      end
    end
    let il = 1
    meas tran il avg i(vline) from=29.333n to=56n
    let pmw = -il*$vddv*1e3
    let dn = tprev - t0
    if pw < 0
      let ok = 0
    end
    if il > 0
      let ok = 0
    end

    * keep the results in the constant plot across runs
    set okv = "$&ok"
    set dnv = "$&dn"
    set pwv = "$&pw"
    set pmv = "$&pmw"
    setplot const
    destroy all
    if $okv < 1
      if iter < 1
        * first point too slow for the window, start higher
        let retry = retry + 1
        let vstart = vstart + 0.04
        let vn = vstart
        let iter = -1
        if retry > 3
          let bad = 1
          let iter = 6
        end
      else
        let bad = 1
        let iter = 6
      end
    else
      let va = vb
      let da = db
      let vb = vn
      let db = $dnv
      if iter = 3
        let pwl = $pwv
        let pml = $pmv
      end
    end
    let iter = iter + 1
  end

  if bad > 0
    let nfail = nfail + 1
    echo "no lock point found for code $code"
  else
    let kdl = -(db - da)/(vb - va)*1e9
    let pwns = pwl*1e9
    echo "vlock_code{$code}_v = $&vlock"
    echo "kdl_code{$code}_ns_per_v = $&kdl"
    echo "pw_code{$code}_ns = $&pwns"
    echo "power_code{$code}_mw = $&pml"
  end
end
end
end
echo "gain_failures = $&nfail"
.endc
.end

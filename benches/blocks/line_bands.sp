* kt_delay_line band table, P0-to-P8 delay at 0.5, 0.85 and 1.2 V
.include header.spice
.include line_bench.sp
.options method=trap abstol=1e-10 vntol=1e-5

.control
set num_threads=1
setplot const
let nfail = 0

* supply and threshold of this corner
op
let vx = v(vdd)
set vddv = "$&vx"
let vx = v(vdd)/2
set vh = "$&vx"
setplot const
destroy all

* two warm-up cycles, then up to 3T of line delay
set tstop = 70n
set vlist = ( 500 850 1200 )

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
  foreach vc $vlist
    let vcv = $vc/1000
    alter vctl dc = $&vcv
    tran 33p $tstop 0 33p

    * launch edge is the third reference rise at P0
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

    * pulse of cell 4, started by P3 after the edge has left P2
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

    * line power over two cycles after the warm-up
    let il = 1
    meas tran il avg i(vline) from=29.333n to=56n
    let pmw = -il*$vddv*1e3

    if ok > 0
      let dline = (tprev - t0)*1e9
      let pwns = pw*1e9
      echo "band{$code}_d_{$vc}mv_ns = $&dline"
      echo "band{$code}_pw_{$vc}mv_ns = $&pwns"
    else
      let dline = 0
      echo "band{$code}_no_edge_{$vc}mv = 1"
    end
    set dv = "$&dline"
    set okv = "$&ok"
    setplot const
    if $okv < 1
      let nfail = nfail + 1
    end
    if $vc = 850
      let d850_$code = $dv
    end
    destroy all
  end
end
end
end
let step01 = d850_1/d850_0
let span70 = d850_7/d850_0
echo "band_step_0_1_ratio = $&step01"
echo "band_span_7_0_ratio = $&span70"
echo "band_points_without_edge = $&nfail"
.endc
.end

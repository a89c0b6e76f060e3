* kuntap window thresholds, recovery currents and range trips of kt_window_gen
.include header.spice
.include cells.spice
.include kit_cells.spice

* monitor clocks mon0 to mon9 and the reference ref, one D/T a cycle, tstop and the range grid
.include window_clocks.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
Xbias 0 ib_pd ib_win v_preset vdd 0 kt_bias
Xdiode_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhold vctrl 0 0.85
.csparam vdd_v = {vdd}
Xwindow mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 mon8 mon9 ref vctrl v_preset 0 ib_win 0 vunder vover pwin
+ vdd 0 kt_window_gen
cload_under vunder 0 5f
cload_over vover 0 5f

* KLU solves the same matrices as the default solver in less time
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* Range trips first, with every clock low, by bisection on a 10 mV grid of the held vctrl. At
* ff_cold every point of a DC sweep took gmin stepping, so we solve 18 points instead of 190.
* Each search first tries the grid point of a known trip, one under it, one over it and two under
* it, so an unchanged trip takes two points instead of eight (a start of -1 tries none).
let held = @vhold[dc]
let grid = range_grid
let top = floor(vdd_v / grid + 0.5)
* the tries as offsets plus two, since compose reads a minus sign as a subtraction
compose tries values 2 1 3 0
echo vctrl high low > range.dat

* both ends
alter vhold dc = 0
op
echo $&v(vctrl) $&v(xwindow.high) $&v(xwindow.low) >> range.dat
destroy
alter vhold dc = top * grid
op
echo $&v(vctrl) $&v(xwindow.high) $&v(xwindow.low) >> range.dat
destroy

* low trip, the lowest point where low has fallen
set below = 0
set above = "$&top"
let start = range_low_start
let tried = 0
while $above - $below > 1
  let middle = floor(($below + $above) / 2)
  while tried < length(tries)
    let point = start + tries[tried] - 2
    let tried = tried + 1
    if point > $below
      if point < $above
        let middle = point
        break
      end
    end
  end
  alter vhold dc = middle * grid
  op
  echo $&v(vctrl) $&v(xwindow.high) $&v(xwindow.low) >> range.dat
  if v(xwindow.low) > vdd_v / 2
    set below = "$&middle"
  else
    set above = "$&middle"
  end
  destroy
end

* high trip, the lowest point where high has risen
set below = 0
set above = "$&top"
let start = range_high_start
let tried = 0
while $above - $below > 1
  let middle = floor(($below + $above) / 2)
  while tried < length(tries)
    let point = start + tries[tried] - 2
    let tried = tried + 1
    if point > $below
      if point < $above
        let middle = point
        break
      end
    end
  end
  alter vhold dc = middle * grid
  op
  echo $&v(vctrl) $&v(xwindow.high) $&v(xwindow.low) >> range.dat
  if v(xwindow.high) > vdd_v / 2
    set above = "$&middle"
  else
    set below = "$&middle"
  end
  destroy
end
alter vhold dc = held
save v(vunder) v(vover) v(pwin) i(vhold)
tran $&tstep $&tstop 0 $&tstep
wrdata window.dat v(vunder) v(vover) v(pwin) i(vhold)
quit
.endc
.end

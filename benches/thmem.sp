* slicer threshold memory bench
.param period=1.25n
.param first=0.6n
.param hist=0.15
.param vtest=0
.param tswitch={first + 23.5*period}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vdd 0 bias

* CLOCK
* 800 MHz from 50 ohm with 50 ps edges, buffered and loaded as the lane's ck0
Vck cksrc 0 pulse(0 {vdd} {first - 25p} 50p 50p {period/2 - 50p} {period})
Rck cksrc ck 50
Xck ck k vdd 0 clkbuf

* SUMMER OUTPUT COMMON MODE
* A summer with its input nulled by the CTLE's calibration gates gives the output common mode
* of this corner, and the slicer inputs are driven around it.
Rlo lo 0 1k
Rhi hi vdd 1k
Xterm padp padn vdd 0 rx_term
Xctle padp padn cp cn hi hi hi hi vbn vdd 0 ctle
Xrep cp cn repp repn lo lo lo lo lo lo lo lo lo lo lo lo lo lo vbn vdd 0 summer
Crepp repp 0 45f
Crepn repn 0 45f

* INPUT
* 24 cycles of hist, then vtest for the decision on the edge at 30.6 ns, changed half a period before it
Vdif dif 0 pwl(0 {hist} {tswitch} {hist} {tswitch + 20p} {vtest})
Bp srcp 0 v = (v(repp) + v(repn))/2 + v(dif)/2
Bn srcn 0 v = (v(repp) + v(repn))/2 - v(dif)/2
* about the summer's output resistance and its wiring
Rsp srcp inp 550
Rsn srcn inn 550
Csp inp 0 30f
Csn inn 0 30f

* SLICER UNDER TEST
* code 4 (b2 set)
Xth lo lo hi lo lo lo lo lo lo thp thn vbn vdd 0 thdac
Xdut inp inn thp thn k q qb vdd 0 slicer

* THE OTHER TWO SLICERS OF THE HALF
* codes +53 and -54, so they share the input and the clock as in the lane
Xtha hi lo hi lo hi hi lo lo lo thap than vbn vdd 0 thdac
Xsla inp inn thap than k qa qab vdd 0 slicer
Xthb lo hi lo hi lo lo hi hi hi thbp thbn vbn vdd 0 thdac
Xslb inp inn thbp thbn k qbx qbb vdd 0 slicer

* LOADS
Xml q qbx lo k lo lo dec vdd 0 mux_latch
Xff q k f vdd 0 dff
* clock pins of the other ten flops on ck0, 9.3 fF each from their charge per edge at tt
Cflops k 0 93f

.options klu bypass=1
.control
set num_threads=1

* TRIP SEARCH
* The decision of interest follows the clock edge at 30.6 ns and is read 0.55 periods later. Each
* trip is found to one cell of 0.16 mV on +-40 mV. After +hist nine halvings find it. After -hist the
* search steps out from that cell by 1, 1, 2, 4 ... cells until the decision changes and then halves.
* For a decision that rises with vtest this gives the same cell as nine halvings, in two or three
* runs when the memory is a cell or less.
* The trips move by up to 2 mV between 5, 10, 15 and 25 ps steps and with reltol 1e-4 (slicer notes).
* The step stays at 10 ps so that the figures match earlier runs.

* Vectors made after a tran belong to its plot and are lost at the next run, so the ones that cross
* runs are made here.
let cell = 0.08/512
let runs = 0
let below = 0
foreach history 0.15 -0.15
  alterparam hist=$history
  if $history > 0
    let low = 0
    let high = 512
    let probe = 256
  else
    let low = -1
    let high = -1
    let probe = below + 1
    if probe >= 512
      let high = 512
      let probe = below
    end
  end
  let stride = 1

  * widen from the first trip's cell, then halve
  while (low < 0) or (high < 0) or (high - low > 1)
    let middle = -0.04 + probe*cell
    set middle = "$&middle"
    alterparam vtest=$middle
    reset
    save v(q) v(vdd)
    tran 10p 31.4n
    let runs = runs + 1
    meas tran qlevel find v(q) at=31.29n
    meas tran supply find v(vdd) at=31.29n
    if qlevel > supply/2
      let high = probe
    else
      let low = probe
    end
    if low < 0
      let probe = high - stride
      if probe <= 0
        let low = 0
      end
      if high <= below
        let stride = 2*stride
      end
    end
    if high < 0
      let probe = low + stride
      if probe >= 512
        let high = 512
      end
      if low > below + 1
        let stride = 2*stride
      end
    end
    if (low >= 0) and (high >= 0)
      let probe = floor((low + high)/2)
    end
  end
  let below = low
  let trip = 1000*(-0.04 + (low + 0.5)*cell)
  if $history > 0
    set trip_up = "$&trip"
  else
    set trip_down = "$&trip"
  end
end

let memory = abs($trip_up - $trip_down)
echo "trip_up_mv = $trip_up"
echo "trip_down_mv = $trip_down"
echo "memory_mv = $&memory"
echo "search_runs = $&runs"
.endc
.end

* geode-vref line bench
.include circuit/vref.spice
.param vdd=3.3 lp=1 cload=10p
* vntol is 10 uV, 600 times inside the narrowest window these benches judge (0.5% of VREF); at
* 1 uV the extracted npn array stopped transients with a time step too small.
.options method=gear reltol=1e-4 vntol=1e-5 itl1=500 rshunt=1e12

* SUPPLY
* The steps span the whole supply range whatever the corner's own supply: a 10 us ramp to 2.7 V,
* 3.6 V from 300 us and 2.7 V again from 400 us, with 1 us edges.
VSUP SUP 0 pwl(0 0 10u 2.7 300u 2.7 301u 3.6 400u 3.6 401u 2.7)
RSUP SUP VDD 2

* CONTROL PINS
BLP LPS 0 V = v(SUP)*{lp}
RLP LPS LP 1k
BTRIM3 T3S 0 V = v(SUP)
RTRIM3 T3S TRIM3 1k
RTRIM2 0 TRIM2 1k
RTRIM1 0 TRIM1 1k
RTRIM0 0 TRIM0 1k

* REFERENCE
XDUT VDD 0 VREF LP TRIM3 TRIM2 TRIM1 TRIM0 vref
CLOAD VREF 0 {cload}

.control
set modes = ( 1 0 )
if $?bench_modes
  set modes = ( $bench_modes )
end
set dip_mv = 0
set recover_us = 0
foreach mode $modes
  foreach load 1f 10p
    alterparam lp = $mode
    alterparam cload = $load
    reset
    tran 0.1u 500u 0 0.1u uic
    let vout = v(vref)
    set name = lp
    if $mode = 0
      set name = fast
    end
    set name = {$name}_$load

    * Each step is judged against the value settled in the 10 us before it. A step that leaves VREF
    * outside 0.5% of that value at the end of its window reports the whole window.
    foreach step 1 2
      set edge = rise
      if $step = 1
        meas tran before avg v(vref) from=290u to=300u
        meas tran late avg v(vref) from=390u to=400u
        let start = 300u
      else
        set edge = fall
        meas tran before avg v(vref) from=390u to=400u
        meas tran late avg v(vref) from=490u to=500u
        let start = 400u
      end
      if abs(before - 1.2) gt 0.024
        echo "Error: VREF sits at $&before V before the $edge step of case $name, outside 1.200 V +-2%, so this run is void"
      end
      let window = (time gt start)*(time lt start + 100u)
      let dip = vecmax(abs(vout - before)*window)*1000
      let recover = vecmax((abs(vout - before) gt 0.005*before)*window*(time - start))*1e6
      if abs(late - before) gt 0.005*before
        let recover = 100
      end
      echo "{$name}_{$edge}_dip_mv = $&dip"
      echo "{$name}_{$edge}_recover_us = $&recover"
      if dip gt $dip_mv
        set dip_mv = "$&dip"
      end
      if recover gt $recover_us
        set recover_us = "$&recover"
      end
    end
    setplot const
  end
end
echo "dip_mv = $dip_mv"
echo "recover_us = $recover_us"
.endc
.end

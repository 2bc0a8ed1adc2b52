* ============================================================================
* tr_leak.sp  track-and-reset leakage and track lag against input level
* ============================================================================
* Leakage is the top plate over the source while both reset phases are high.
* In track, the lag of the top plate at the input frequency is read at each
* level, with Cs to the summing node at vx. The junctions of S1 and S2 and
* the resistors' body effect make that lag depend on the level.


vsrc   src    0      dc 0.4  ac 1
rs     src    in     500
xtr    in     tp     pha    late   0  ermsha_tr
vpha   pha    0      {vdd}
vlate  late   0      {vdd}
xcs    tp     sum    cap_cmim  w=40u  l=40u
cwire  tp     0      40f
vsum   sum    0      {0.217*vdd}

.control
set numdgt=10
set wr_singlescale
set wr_vecnames

* Reset, both switches
dc vsrc 0.2 0.6 0.01
let level = v(src)
let leak = v(tp) / v(src)
wrdata tr_reset.dat level leak

* Track, lag at the input frequency
alter vpha dc = 0
alter vlate dc = 0
foreach level 0.28 0.29 0.30 0.31 0.32 0.33 0.34 0.35 0.36 0.37 0.38 0.39 0.40 0.41 0.42 0.43 0.44 0.45 0.46 0.47 0.48 0.49 0.50 0.51 0.52
  alter vsrc dc = $level
  ac lin 1 1.1328125meg 1.1328125meg
  let tau = real(tan(-cph(v(tp))) / (2 * pi * 1.1328125e6))
  echo "track_lag $level $&tau"
end
.endc
.end

* ============================================================================
* ermsha_phases.sp  non-overlapping track, hold and amplify phases
* ============================================================================
* Every gap is set by a long-channel inverter chain that senses the output pin
* of the phase it waits for, so the gaps include the edges of the loads. The
* chains use l of 1.05 to 1.66 um because their delay varies less with the
* corner than a chain of short devices. Each line driver is sized for its own
* line, because its gate-drain capacitance kicks the line past the rail at the
* start of each edge by its share of the line's capacitance. The loads count
* the wire estimates, and phr and phrb count their coupling twice, because
* they switch in opposite directions.

.subckt ermsha_phases amp phr phrb pha pha_late hold holdb vdd vss

* Amp input
xmamp_inv_n         amp_n           amp             vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ small load on the amp cell
xmamp_inv_p         amp_n           amp             vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice n for equal edges
xmamp_buf_n         amp_buf         amp_n           vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ drives one NOR input
xmamp_buf_p         amp_buf         amp_n           vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice n for equal edges

* Track phase, phr and its dummy phrb
xmtrack_pa          track_mid1      amp             vdd           vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ series pair, doubled
xmtrack_pb          track           release_b       track_mid1    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ series pair, doubled
xmtrack_na          track           amp             vss           vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ amp edge pulls track down fast
xmtrack_nb          track           release_b       vss           vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ amp edge pulls track down fast
xmphr_pre_n         phr_pre         track           vss           vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  $ fast input edge, phr in step with phrb
xmphr_pre_p         phr_pre         track           vdd           vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2  $ twice n for equal edges
xmphr_drv_n         phr             phr_pre         vss           vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ 107 fF line, 0.19 ns edges at tt
xmphr_drv_p         phr             phr_pre         vdd           vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ 107 fF line, 0.19 ns edges at tt
xmphrb_pass_n       track           vdd             phrb_pre      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ pass gate stands in for phr_pre
xmphrb_pass_p       track           vss             phrb_pre      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ keeps phrb within 0.13 ns of phr
xmphrb_drv_n        phrb            phrb_pre        vss           vss  sg13_lv_nmos  w=1.3u  l=0.13u  ng=1  $ 75 fF line, 0.22 ns edges at tt
xmphrb_drv_p        phrb            phrb_pre        vdd           vdd  sg13_lv_pmos  w=2.6u  l=0.13u  ng=1  $ 75 fF line, 0.22 ns edges at tt

* Track release, pha and pha_late both low
xmrelease_pa        release_mid1    pha             vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ series pair, doubled
xmrelease_pb        release_n       pha_late        release_mid1  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ series pair, doubled
xmrelease_na        release_n       pha             vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ small load on the pha outputs
xmrelease_nb        release_n       pha_late        vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ small load on the pha outputs
xmrelease_delay1_n  release_delay1  release_n       vss           vss  sg13_lv_nmos  w=0.3u  l=1.05u  ng=1  $ long channel sets pha to phr gap
xmrelease_delay1_p  release_delay1  release_n       vdd           vdd  sg13_lv_pmos  w=0.6u  l=1.05u  ng=1  $ twice n for equal edges
xmrelease_delay2_n  release_delay2  release_delay1  vss           vss  sg13_lv_nmos  w=0.3u  l=1.05u  ng=1  $ long channel sets pha to phr gap
xmrelease_delay2_p  release_delay2  release_delay1  vdd           vdd  sg13_lv_pmos  w=0.6u  l=1.05u  ng=1  $ twice n for equal edges
xmrelease_delay3_n  release_b       release_delay2  vss           vss  sg13_lv_nmos  w=0.3u  l=1.05u  ng=1  $ long channel sets pha to phr gap
xmrelease_delay3_p  release_b       release_delay2  vdd           vdd  sg13_lv_pmos  w=0.6u  l=1.05u  ng=1  $ twice n for equal edges

* Hold, after phr and holdb have fallen
xmphr_delay1_n      phr_delay1      phr             vss           vss  sg13_lv_nmos  w=0.3u  l=1.4u   ng=1  $ long channel sets phr to hold gap
xmphr_delay1_p      phr_delay1      phr             vdd           vdd  sg13_lv_pmos  w=0.6u  l=1.4u   ng=1  $ twice n for equal edges
xmphr_delay2_n      phr_delayed     phr_delay1      vss           vss  sg13_lv_nmos  w=0.3u  l=1.4u   ng=1  $ long channel sets phr to hold gap
xmphr_delay2_p      phr_delayed     phr_delay1      vdd           vdd  sg13_lv_pmos  w=0.6u  l=1.4u   ng=1  $ twice n for equal edges
xmholdb_sense1_n    holdb_sense     holdb           vss           vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ orders hold after holdb
xmholdb_sense1_p    holdb_sense     holdb           vdd           vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  $ twice n for equal edges
xmholdb_sense2_n    holdb_low       holdb_sense     vss           vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ orders hold after holdb
xmholdb_sense2_p    holdb_low       holdb_sense     vdd           vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  $ twice n for equal edges
xmhold_pa           hold_mid1       amp_n           vdd           vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ three in series, tripled
xmhold_pb           hold_mid2       phr_delayed     hold_mid1     vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ three in series, tripled
xmhold_pc           hold_n          holdb_low       hold_mid2     vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ three in series, tripled
xmhold_na           hold_n          amp_n           vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ amp fall clears hold first
xmhold_nb           hold_n          phr_delayed     vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ amp fall clears hold first
xmhold_nc           hold_n          holdb_low       vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ amp fall clears hold first
xmhold_pre_n        hold_pre        hold_n          vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ fanout 3 into the hold driver
xmhold_pre_p        hold_pre        hold_n          vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice n for equal edges
xmhold_drv_n        hold            hold_pre        vss           vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  $ 60 fF in 0.25 ns
xmhold_drv_p        hold            hold_pre        vdd           vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2  $ 60 fF in 0.25 ns

* Holdb, after hold has fallen
xmhold_delay1_n     hold_delay1     hold            vss           vss  sg13_lv_nmos  w=0.3u  l=1.42u  ng=1  $ long channel sets hold to holdb gap
xmhold_delay1_p     hold_delay1     hold            vdd           vdd  sg13_lv_pmos  w=0.6u  l=1.42u  ng=1  $ twice n for equal edges
xmhold_delay2_n     hold_delayed    hold_delay1     vss           vss  sg13_lv_nmos  w=0.3u  l=1.42u  ng=1  $ long channel sets hold to holdb gap
xmhold_delay2_p     hold_delayed    hold_delay1     vdd           vdd  sg13_lv_pmos  w=0.6u  l=1.42u  ng=1  $ twice n for equal edges
xmholdb_pa          holdb_mid1      amp_buf         vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ series pair, doubled
xmholdb_pb          holdb_n         hold_delayed    holdb_mid1    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ series pair, doubled
xmholdb_na          holdb_n         amp_buf         vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ amp rise clears holdb first
xmholdb_nb          holdb_n         hold_delayed    vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ amp rise clears holdb first
xmholdb_pre_n       holdb_pre       holdb_n         vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ fanout 3 into the holdb driver
xmholdb_pre_p       holdb_pre       holdb_n         vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice n for equal edges
xmholdb_drv_n       holdb           holdb_pre       vss           vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  $ 60 fF in 0.25 ns
xmholdb_drv_p       holdb           holdb_pre       vdd           vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2  $ 60 fF in 0.25 ns

* Amplify phase, pha follows hold
xmpha_pre_n         pha_pre         hold            vss           vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  $ sets the hold to pha lead
xmpha_pre_p         pha_pre         hold            vdd           vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2  $ twice n for equal edges
xmpha_drv_n         pha             pha_pre         vss           vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ 94 fF line, 0.17 ns edges at tt
xmpha_drv_p         pha             pha_pre         vdd           vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ 94 fF line, 0.17 ns edges at tt

* Late amplify phase, pha_late
xmlate_delay1_n     late_delay1     pha             vss           vss  sg13_lv_nmos  w=0.3u  l=1.66u  ng=1  $ long channel sets 3 to 6.3 ns delay
xmlate_delay1_p     late_delay1     pha             vdd           vdd  sg13_lv_pmos  w=0.6u  l=1.66u  ng=1  $ twice n for equal edges
xmlate_delay2_n     late_delay2     late_delay1     vss           vss  sg13_lv_nmos  w=0.3u  l=1.66u  ng=1  $ long channel sets 3 to 6.3 ns delay
xmlate_delay2_p     late_delay2     late_delay1     vdd           vdd  sg13_lv_pmos  w=0.6u  l=1.66u  ng=1  $ twice n for equal edges
xmlate_delay3_n     late_delay3     late_delay2     vss           vss  sg13_lv_nmos  w=0.3u  l=1.66u  ng=1  $ long channel sets 3 to 6.3 ns delay
xmlate_delay3_p     late_delay3     late_delay2     vdd           vdd  sg13_lv_pmos  w=0.6u  l=1.66u  ng=1  $ twice n for equal edges
xmlate_delay4_n     pha_delayed     late_delay3     vss           vss  sg13_lv_nmos  w=0.3u  l=1.66u  ng=1  $ long channel sets 3 to 6.3 ns delay
xmlate_delay4_p     pha_delayed     late_delay3     vdd           vdd  sg13_lv_pmos  w=0.6u  l=1.66u  ng=1  $ twice n for equal edges
xmlate_na           late_n          pha             late_mid      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ pha fall clears pha_late
xmlate_nb           late_mid        pha_delayed     vss           vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ pha fall clears pha_late
xmlate_pa           late_n          pha             vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ parallel pair
xmlate_pb           late_n          pha_delayed     vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ parallel pair
xmlate_pre1_n       late_pre1       late_n          vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ fanout 2 taper
xmlate_pre1_p       late_pre1       late_n          vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice n for equal edges
xmlate_pre2_n       late_pre2       late_pre1       vss           vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  $ fanout 2 taper
xmlate_pre2_p       late_pre2       late_pre1       vdd           vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1  $ twice n for equal edges
xmlate_drv_n        pha_late        late_pre2       vss           vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  $ 74 fF line, 0.17 ns edges at tt
xmlate_drv_p        pha_late        late_pre2       vdd           vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2  $ 74 fF line, 0.17 ns edges at tt

.ends ermsha_phases

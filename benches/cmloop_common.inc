* Common-mode loop deck shared by the cmloop and cmloop_1mhz benches, which set bw
.include spice/flarix_top.spice
.include benches/drive.spice
.include build/seq/flarix_seq_nodeset.spice

* the macro's wiring, opened at vcmc between the CMFB and the transconductor
xpath inp inn hp hn outp outn clk rst_n t0 t1 t2 t3 bw vbn vcmc_load vdd 0 flarix_path
xcmfb hp hn vcm vbn vcmc_driver bw vdd 0 flarix_cmfb
xwires vcmc_driver 0 flarix_top_wires

* Middlebrook's injections, one at a time
vprobe vcmc_load vcmc_driver dc 0 ac 1
iprobe 0 vcmc_load dc 0 ac 0

* Initial guesses for the analog part. Without them the first Newton solve fails, ngspice falls
* back to gmin stepping, which drops the sequencer's nodeset, and every state collapses to state 1.
* The bias and vcmc guesses come from a first operating point at the same corner, because values
* from one corner send another into gmin stepping.
.param guess_vbn=0.55 guess_vbp=0.5 guess_vcmc=0.64 guess_vbl=0.48 guess_source=0.2
.param guess_vbc=0.48 guess_vcas=0.9 guess_offset=0.37
* At ss_cold the boost's detector, hold and rail limit need more than the default 100 Newton iterations,
* and gmin stepping after them dropped the nodeset of state 2, so the limit is raised.
.options itl1=1000
.nodeset v(hp)=0.9 v(hn)=0.9 v(outp)=0.9 v(outn)=0.9 v(xpath.xcore.mp)=0.9 v(xpath.xcore.mn)=0.9
.nodeset v(xpath.xcore.unit0)=0.9 v(xpath.xcore.unit1)=0.9 v(xpath.xcore.unit2)=0.9
.nodeset v(xpath.xcore.unit3)=0.9 v(xpath.xcore.unit4)=0.9 v(xpath.xcore.unit5)=0.9
.nodeset v(vbn)={guess_vbn} v(xpath.xbias.vbp)={guess_vbp} v(vcmc_driver)={guess_vcmc} v(vcmc_load)={guess_vcmc}
* the transconductor's bias nodes
.nodeset v(xpath.xgm.vbl)={guess_vbl} v(xpath.xgm.vbc)={guess_vbc} v(xpath.xgm.vcas)={guess_vcas}
.nodeset v(xpath.xgm.nr)={guess_source} v(xpath.xgm.nc)={guess_source} v(xpath.xgm.ny)={guess_offset}
* the transconductor's and CMFB's channel nodes, which follow bw
.nodeset v(xpath.xgm.vbnm)={guess_vbn * (1 - bw)} v(xpath.xgm.vbr)={guess_vbn * (1 - bw)}
.nodeset v(xpath.xgm.bwb)={vdd * (1 - bw)} v(xcmfb.bwb)={vdd * (1 - bw)}
* Without the sense resistors' middle nodes the first solve fell back to gmin stepping and lost state 2.
.nodeset v(xcmfb.nsp)=0.9 v(xcmfb.nsn)=0.9 v(xcmfb.ns)=0.9
* the pair's sources and the degeneration's nodes, without which ss_cold fell back to gmin stepping
.nodeset v(xpath.xgm.sa)={guess_source} v(xpath.xgm.sb)={guess_source} v(xpath.xgm.n1)={guess_source}
.nodeset v(xpath.xgm.n12)={guess_source} v(xpath.xgm.n2m)={guess_source} v(xpath.xgm.n13)={guess_source}
.nodeset v(xpath.xgm.n2)={guess_source} v(xpath.xgm.n3m)={guess_source} v(xpath.xgm.n3)={guess_source}
.nodeset v(xpath.xgm.n4m)={guess_source} v(xpath.xgm.n4)={guess_source} v(xpath.xgm.n5m)={guess_source}
.nodeset v(xpath.xgm.n5)={guess_source} v(xpath.xgm.n6)={guess_source}

vsupply vdd 0 {vdd}
vsignalp sourcep 0 0.8
vsignaln sourcen 0 0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* first operating point, in whatever state it lands, for the analog guesses
op
let guess_vbn = v(vbn)
let guess_vbp = v(xpath.xbias.vbp)
let guess_vcmc = v(vcmc_driver)
let guess_vbl = v(xpath.xgm.vbl)
let guess_source = v(xpath.xgm.sa)
let guess_vbc = v(xpath.xgm.vbc)
let guess_vcas = v(xpath.xgm.vcas)
let guess_offset = v(xpath.xgm.ny)
alterparam guess_vbn = $&guess_vbn
alterparam guess_vbp = $&guess_vbp
alterparam guess_vcmc = $&guess_vcmc
alterparam guess_vbl = $&guess_vbl
alterparam guess_source = $&guess_source
alterparam guess_vbc = $&guess_vbc
alterparam guess_vcas = $&guess_vcas
alterparam guess_offset = $&guess_offset
destroy all

foreach trim_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $trim_code
  foreach held 1 2 3 4 5 6
    alterparam state = $held
    reset
    op
    let supply = v(vdd)
    let lines_high = 0
    let lines_wrong = 0
    foreach line 1 2 3 4 5 6
      let level = v(xpath.ph{$line})
      let complement = v(xpath.ph{$line}b)
      if level > 0.9 * supply
        let lines_high = lines_high + 1
        if complement > 0.1 * supply
          let lines_wrong = lines_wrong + 1
        end
        if $line ne $held
          let lines_wrong = lines_wrong + 1
        end
      else
        if level > 0.1 * supply
          let lines_wrong = lines_wrong + 1
        end
        if complement < 0.9 * supply
          let lines_wrong = lines_wrong + 1
        end
      end
    end
    if lines_high ne 1
      echo "cmloop: code $trim_code, state $held holds $&lines_high phase lines high, not one"
      quit 1
    end
    if lines_wrong ne 0
      echo "cmloop: code $trim_code, state $held has $&lines_wrong phase lines at the wrong level"
      quit 1
    end
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 20 1k 10g
    wrdata cmloop_code{$trim_code}_state{$held}_voltage.txt v(vcmc_driver) v(vcmc_load)
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 20 1k 10g
    wrdata cmloop_code{$trim_code}_state{$held}_current.txt i(vprobe)
    destroy all
  end
end
.endc

gm/ID table finger against M1 as many fingers
.lib cornerMOSlv.lib mos_tt
.temp 27

* BIAS OF M1
Vgate gate 0 0.55
Vdrain drain 0 0.3

* FINGERS OF 5 UM IN ONE INSTANCE
* The kit divides the outer fringe cfrw by ng, so an instance carries the
* fringe of one finger whatever its ng. Shared strips shrink the junctions.
Xng1 drain gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xng2 drain gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xng3 drain gate 0 0 sg13_lv_nmos w=15u l=0.13u ng=3
Xng8 drain gate 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
Xng24 drain gate 0 0 sg13_lv_nmos w=120u l=0.13u ng=24
Xng95 drain gate 0 0 sg13_lv_nmos w=475u l=0.13u ng=95
Xng96 drain gate 0 0 sg13_lv_nmos w=480u l=0.13u ng=96

* TABLE FINGER 96 TIMES
Xm96 drain gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=96

* FINGERS AS EXTRACTED
* Extraction gives each finger of M1 half of each shared strip and the whole
* of an end strip. Of the 96 fingers, 84 share both strips, 6 end on a source
* strip and 6 on a drain strip. The netlist also sets pre_layout=0, which
* shortens the overlap and the charge length, so we keep its effect apart
* from the diffusions.
Xdiffusion_inner drain gate 0 0 sg13_lv_nmos w=5u l=0.13u ad=0.95p pd=5.38u as=0.95p ps=5.38u m=84
Xdiffusion_source drain gate 0 0 sg13_lv_nmos w=5u l=0.13u ad=0.95p pd=5.38u as=1.7p ps=10.68u m=6
Xdiffusion_drain drain gate 0 0 sg13_lv_nmos w=5u l=0.13u ad=1.7p pd=10.68u as=0.95p ps=5.38u m=6
Xextracted_inner drain gate 0 0 sg13_lv_nmos w=5u l=0.13u ad=0.95p pd=5.38u as=0.95p ps=5.38u m=84 pre_layout=0
Xextracted_source drain gate 0 0 sg13_lv_nmos w=5u l=0.13u ad=0.95p pd=5.38u as=1.7p ps=10.68u m=6 pre_layout=0
Xextracted_drain drain gate 0 0 sg13_lv_nmos w=5u l=0.13u ad=1.7p pd=10.68u as=0.95p ps=5.38u m=6 pre_layout=0

.control
set num_threads=1
op

* VALUES OF EACH INSTANCE
* Capacitances as in the gmid deck
foreach x xng1 xng2 xng3 xng8 xng24 xng95 xng96 xm96 xdiffusion_inner xdiffusion_source xdiffusion_drain xextracted_inner xextracted_source xextracted_drain
  let id_{$x} = @n.{$x}.nsg13_lv_nmos[ids]
  let gm_{$x} = @n.{$x}.nsg13_lv_nmos[gm]
  let gds_{$x} = @n.{$x}.nsg13_lv_nmos[gds]
  let cgs_{$x} = @n.{$x}.nsg13_lv_nmos[cgs] + @n.{$x}.nsg13_lv_nmos[cgsol]
  let cgd_{$x} = @n.{$x}.nsg13_lv_nmos[cgd] + @n.{$x}.nsg13_lv_nmos[cgdol]
  let cdd_{$x} = @n.{$x}.nsg13_lv_nmos[cdd] + @n.{$x}.nsg13_lv_nmos[cgdol] + @n.{$x}.nsg13_lv_nmos[cjd]
  let cgg_{$x} = @n.{$x}.nsg13_lv_nmos[cgg] + @n.{$x}.nsg13_lv_nmos[cgsol] + @n.{$x}.nsg13_lv_nmos[cgdol]
  let cint_{$x} = @n.{$x}.nsg13_lv_nmos[cgg]
  let sid_{$x} = @n.{$x}.nsg13_lv_nmos[sid]
  let rg_{$x} = @n.{$x}.nsg13_lv_nmos[rg]
end

* EXTRACTED FINGERS IN PARALLEL
foreach form xdiffusion xextracted
  foreach q id gm gds cgs cgd cdd cgg cint sid
    let {$q}_{$form} = {$q}_{$form}_inner + {$q}_{$form}_source + {$q}_{$form}_drain
  end
  let rg_{$form} = 1 / (1 / rg_{$form}_inner + 1 / rg_{$form}_source + 1 / rg_{$form}_drain)
end

* ONE FINGER PER UM
let id_width = id_xng1 / 5 * 1e6
let gm_width = gm_xng1 / 5 * 1e6
let gds_width = gds_xng1 / 5 * 1e6
let cgs_width = cgs_xng1 / 5 * 1e15
let cgd_width = cgd_xng1 / 5 * 1e15
let cdd_width = cdd_xng1 / 5 * 1e15
let cgg_width = cgg_xng1 / 5 * 1e15
let gamma = sid_xng1 / (4 * 1.380649e-23 * 300.15 * gm_xng1)
let rg = rg_xng1
echo
echo "One 5 um finger at VGS 0.55 V, VDS 0.3 V, VSB 0, tt, 27 C"
echo "ID/W $&id_width uA/um, gm/W $&gm_width uS/um, gds/W $&gds_width uS/um"
echo "Cgs/W $&cgs_width, Cgd/W $&cgd_width, Cdd/W $&cdd_width, Cgg/W $&cgg_width fF/um"
echo "gamma $&gamma, rg $&rg ohm"

* RATIOS PER WIDTH TO ONE FINGER
* Each ratio is the form's value per um over one finger's. Cint is the
* intrinsic Cgg without overlaps, and rg*N is the form's rg times its
* finger count over one finger's rg.
compose fingers values 1 2 3 8 24 95 96 96 96 96
let row = 0
echo
echo "   ID    gm   gds   Cgs   Cgd   Cdd   Cgg  Cint gamma  rg*N  rg/ohm  form"
foreach x xng1 xng2 xng3 xng8 xng24 xng95 xng96 xm96 xdiffusion xextracted
  let count = fingers[row]
  let values = vector(11)
  let values[0] = id_{$x} / (count * id_xng1)
  let values[1] = gm_{$x} / (count * gm_xng1)
  let values[2] = gds_{$x} / (count * gds_xng1)
  let values[3] = cgs_{$x} / (count * cgs_xng1)
  let values[4] = cgd_{$x} / (count * cgd_xng1)
  let values[5] = cdd_{$x} / (count * cdd_xng1)
  let values[6] = cgg_{$x} / (count * cgg_xng1)
  let values[7] = cint_{$x} / (count * cint_xng1)
  let values[8] = (sid_{$x} / gm_{$x}) / (sid_xng1 / gm_xng1)
  let values[9] = rg_{$x} * count / rg_xng1
  let values[10] = rg_{$x}

  * Three decimals
  foreach column 0 1 2 3 4 5 6 7 8 9 10
    let rounded = floor(values[$column] * 1000 + 0.5)
    let whole = floor(rounded / 1000)
    let part = rounded - 1000 * whole + 1000
    set part = "$&part"
    strslice digits $part 1 3
    set whole = "$&whole"
    set text_$column = "{$whole}.$digits"
  end
  if values[10] < 10
    set text_10 = " $text_10"
  end

  echo "$text_0 $text_1 $text_2 $text_3 $text_4 $text_5 $text_6 $text_7 $text_8 $text_9  $text_10  $x"
  let row = row + 1
end
.endc
.end

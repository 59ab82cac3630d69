gate admittance of M1 with an inductive drain load
.lib cornerMOSlv.lib mos_tt
.param ld=8n ls=1n

* INPUT DEVICE WITH IDEAL BIAS
Vdd vdd 0 1.2
Ld vdd d {ld}
XM1 d g s 0 sg13_lv_nmos w=320u l=0.13u ng=64
Ls s 0 {ls}
Vb gb 0 0.52
Rb gb g 100k
Iin 0 g dc 0 ac 1

* CONDUCTANCE AT THE GATE
* A negative real part of 1/v(g) is a negative input conductance.
.control
set num_threads=1
foreach l 8n 2n 0.3n
  alterparam ld = $l
  reset
  op
  ac lin 10 0.2g 2g
  let y = 1 / v(g)
  echo "ld = $l"
  print real(y)
end
.endc
.end

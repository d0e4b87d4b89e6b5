* angle-rail loop gain of the closed follower, series injection at inm

.param level=0.1
.csparam vdd_level={vdd}

Vdd vdd 0 {vdd}
Iib 0 ibias dc 2u
Vtrim trim 0 0

Vin src 0 {level}
Rin src inp 1k

* injection between the load and the sense pin
Xdut vdd 0 inp inm out ibias trim trim trim trim trim trim angle_rail
Vinj inm out dc 0 ac 1
Cload out 0 20p

* Every DC point comes from a transient from zero with the sources on, like a power-up.
* Newton and gmin stepping stall for minutes at the cold corners.
.option noopiter gminsteps=0 srcsteps=0

.control
let level = 0.1
let index = 0
while level < vdd_level - 0.1 + 1e-6
  alterparam level = $&level
  reset
  ac dec 40 0.01 100meg
  let out_dc = @n.xdut.xoutput.xm26.nsg13_hv_nmos[vds]
  let tail_n = @n.xdut.xinput.xm3b.nsg13_hv_nmos[ids] + @n.xdut.xinput.xm4b.nsg13_hv_nmos[ids]
  let tail_p = @n.xdut.xinput.xm1.nsg13_hv_pmos[ids] + @n.xdut.xinput.xm2.nsg13_hv_pmos[ids]
  let floating = @n.xdut.xsumming.xm27.nsg13_hv_pmos[ids] + @n.xdut.xsumming.xm28.nsg13_hv_nmos[ids]
  echo "level $&index $&level $&out_dc $&tail_n $&tail_p $&floating"
  let gain = -v(out)/v(inm)
  wrdata loop_$&index gain
  let level = level + 0.05
  let index = index + 1
end
.endc
.end

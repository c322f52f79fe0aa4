Ourano-Chirp headroom and block currents while running
.include circuits.inc
.include harness.inc
.param dvdd=0 vtune_frac=0.5 ten=1n toff=1 tback=2
.options method=gear reltol=1e-4

.control
set num_threads=1
* device names need the schematic netlist (signoff sim --schematic)
set nsources = ( xcore.xm3 xcore.xm4 xhold.xm3r xfollow.xms1 xfollow.xms2 xdouble.xquad.xm1 xdouble.xquad.xm2 xdouble.xquad.xm3 xdouble.xquad.xm4 xbuffer.xp.xm1 xbuffer.xp.xm2 xbuffer.xo.xm3 xbuffer.xo.xm4 )
set psources = ( xdouble.xbias.xmu )
set ncurrents = ( xdouble.xquad.xmt1 xdouble.xquad.xmt2 xbuffer.xp.xm1 xbuffer.xo.xm3 )
set pcurrents = ( xcore.xmh xdouble.xbias.xmu )
save i(Vsupply) i(Vsupplyo)
foreach device $nsources $ncurrents
  save @n.xvco.{$device}.nsg13_lv_nmos[vds] @n.xvco.{$device}.nsg13_lv_nmos[vdss] @n.xvco.{$device}.nsg13_lv_nmos[ids]
end
foreach device $psources $pcurrents
  save @n.xvco.{$device}.nsg13_lv_pmos[vds] @n.xvco.{$device}.nsg13_lv_pmos[vdss] @n.xvco.{$device}.nsg13_lv_pmos[ids]
end
tran 5p 45n 0 2p

* VDS beyond VDSAT, mean and lowest over the spectrum window
foreach pass 0 1
  set kind = nmos
  set list = ( $nsources )
  if $pass eq 1
    set kind = pmos
    set list = ( $psources )
  end
  foreach device $list
    unlet margin
    let margin = abs(@n.xvco.{$device}.nsg13_lv_{$kind}[vds]) - abs(@n.xvco.{$device}.nsg13_lv_{$kind}[vdss])
    let mean_margin = -1
    let low_margin = -1
    meas tran mean_margin avg margin from=25n to=45n
    meas tran low_margin min margin from=25n to=45n
    if mean_margin eq -1 or low_margin eq -1
      echo "error: no headroom for $device"
      quit 1
    end
    let mean_mv = mean_margin * 1000
    let low_mv = low_margin * 1000
    echo "headroom $device: mean $&mean_mv mV, lowest $&low_mv mV"
  end
end

* block currents over the window
foreach pass 0 1
  set kind = nmos
  set list = ( $ncurrents )
  if $pass eq 1
    set kind = pmos
    set list = ( $pcurrents )
  end
  foreach device $list
    unlet current
    let current = abs(@n.xvco.{$device}.nsg13_lv_{$kind}[ids])
    let mean_current = -1
    meas tran mean_current avg current from=25n to=45n
    if mean_current le 0
      echo "error: no current in $device"
      quit 1
    end
    let ma = mean_current * 1000
    echo "current $device: $&ma mA"
  end
end

let supply = 1
let supplyo = 1
meas tran supply avg i(Vsupply) from=25n to=45n
meas tran supplyo avg i(Vsupplyo) from=25n to=45n
if supply ge 0 or supplyo ge 0
  echo "error: no supply current"
  quit 1
end
let vdd_ma = -supply * 1000
let vddo_ma = -supplyo * 1000
echo "vdd_ma = $&vdd_ma"
echo "vddo_ma = $&vddo_ma"
.endc
.end

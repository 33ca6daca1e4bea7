hv PMOS devices at one corner
* ----------------------------------------------------------------------
* pmos.sp  hv PMOS devices at one corner
* ----------------------------------------------------------------------
* Run by sizing/sweep.tcl in the corner's run folder, which holds
* corner.inc and the kit's .spiceinit.

.include corner.inc

* ----------------------------------------------------------------------
* Devices in parallel, one finger each
* ----------------------------------------------------------------------
Xpass         d  g  0  b  sg13_hv_pmos  w=4u  l=0.45u
Xpmos_unit    d  g  0  b  sg13_hv_pmos  w=5u  l=2u
Xpmos_short   d  g  0  b  sg13_hv_pmos  w=5u  l=0.5u
Xpmos_mirror  d  g  0  b  sg13_hv_pmos  w=5u  l=5u
Xbleed        d  g  0  b  sg13_hv_pmos  w=0.5u  l=200u

* The sources are turned so that positive values give Vsg, Vsd and a
* well above the source, and both decks sweep the same magnitudes.
Vgs   0  g  0
Vds   0  d  0
Vsb   b  0  0

.control
set num_threads=1
set wr_singlescale
set appendwrite
option numdgt=7

* The control script is not shared with nmos.sp through .include,
* because ngspice drops the $ words of an included file as comments.
set model   = nsg13_hv_pmos
set devices = ( pass pmos_unit pmos_short pmos_mirror bleed )

* Operating values
save v(d) v(b)
foreach device $devices
  save @n.x{$device}.{$model}[ids]  @n.x{$device}.{$model}[gm]   @n.x{$device}.{$model}[gds]
  save @n.x{$device}.{$model}[gmb]  @n.x{$device}.{$model}[vdss] @n.x{$device}.{$model}[vth]
  save @n.x{$device}.{$model}[cgg]  @n.x{$device}.{$model}[cgd]
  save @n.x{$device}.{$model}[cgsol] @n.x{$device}.{$model}[cgdol] @n.x{$device}.{$model}[lp_cgbov]
  save @n.x{$device}.{$model}[cjd]  @n.x{$device}.{$model}[cjs]
end

* Grid, rows by vsb, then vds, then vgs
foreach vsb 0 0.4 0.8 1.2 1.6 2.0 2.4 2.8 3.2
  alter Vsb $vsb
  foreach vds 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.5 1.8 2.1 2.4 3.0 3.6
    alter Vds $vds
    dc Vgs 0 3.6 0.025
    let vsb_column = abs(v(b))
    let vds_column = abs(v(d))

    * id is the channel current ids, without junction leakage. The
    * kit's PSP reports cgg and cgd without the overlaps, so they are
    * added here. cgd is then -dQg/dVd, which an ac run matched.
    * cjd and cjs are the whole drain and source junctions, bottom,
    * STI and gate edges together, of the ng = 1 diffusions that the
    * kit's subcircuit computes. An unknown name such as cjdb draws
    * no error, and wrdata then writes no file at all.
    foreach device $devices
      let id  = abs(@n.x{$device}.{$model}[ids])
      let cgg = @n.x{$device}.{$model}[cgg] + @n.x{$device}.{$model}[cgsol] + @n.x{$device}.{$model}[cgdol] + @n.x{$device}.{$model}[lp_cgbov]
      let cgd = @n.x{$device}.{$model}[cgd] + @n.x{$device}.{$model}[cgdol]
      wrdata {$device}.dat vsb_column vds_column id @n.x{$device}.{$model}[gm] @n.x{$device}.{$model}[gds] @n.x{$device}.{$model}[gmb] @n.x{$device}.{$model}[vdss] @n.x{$device}.{$model}[vth] cgg cgd @n.x{$device}.{$model}[cjd] @n.x{$device}.{$model}[cjs]
    end
    destroy
  end
end
.endc
.end

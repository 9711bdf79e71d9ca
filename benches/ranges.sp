ALBIS signal ranges in one mode
.include ../spice/albis.spice

* Signoff drops these where its configuration lists the cell
.include ../build/netlist/albis_bias_ref.spice
.include ../build/netlist/albis_bias_out.spice
.include ../build/netlist/albis_fda.spice
.include ../build/netlist/albis_fda_rnet.spice
.include ../build/netlist/albis_ni.spice
.include ../build/netlist/albis_ni_rnet.spice
.include fixture.spice
.option method=gear reltol=1e-4

* amp is the mode's full-scale pulse at the front end, of either sign, and the
* fixture holds the pin levels vblp and vbln. Device margins need the
* schematics (signoff sim --schematic), because the extracted devices are
* renumbered. A run on the extraction sets devices=0 and prints node levels and
* slopes only.
.param amp=0.7 devices=1 edge=5n
.csparam devices={devices}

* Drive a full-scale pulse, a full-scale step with fast edges, then a pulse of
* twice full scale. The windows in the control block follow these times.
.param tfull=2u tstep=5u thold=2u tdouble=10u
vsupply vdd 0 {vdd}
iref 0 iref 10u
vstep fe fe_pulse pulse(0 {amp} {tstep} {edge} {edge} {thold} 1)
bfe fe_pulse 0 v = {vfe} + {amp} * crrc4(time - {tfull}) + 2 * {amp} * crrc4(time - {tdouble})
xdut in inref vblp vbln iref outp outn vdd 0 albis

.control
set fda = xdut.xcore.xchannel.xfda
set channel = xdut.xcore.xchannel

* Save the nodes
save v(fe) v(in) v(vdd) v(outp) v(outn) v(xdut.outp_f) v(xdut.outn_f)
save v({$channel}.sump) v({$channel}.sumn)
save v({$fda}.tail) v({$fda}.foldp) v({$fda}.foldn) v({$fda}.gpp) v({$fda}.gnp) v({$fda}.gpn) v({$fda}.gnn)
foreach stage nip nin
  save v({$channel}.x{$stage}.tail) v({$channel}.x{$stage}.fn1) v({$channel}.x{$stage}.fn2)
  save v({$channel}.x{$stage}.gp) v({$channel}.x{$stage}.gn)
end

* Save Vds and Vdsat of each device in the signal path
if devices > 0
  foreach dev xmt1 xmi1 xmi2 xmo1 xmo3 xmc3 xmc4 xml1 xml2 xma1 xma3
    save @n.{$fda}.{$dev}.nsg13_hv_pmos[vds] @n.{$fda}.{$dev}.nsg13_hv_pmos[vdss]
  end
  foreach dev xmf1 xmf2 xmf3 xmf4 xmf5 xmf6 xmc1 xmc2 xmo2 xmo4 xma2 xma4
    save @n.{$fda}.{$dev}.nsg13_hv_nmos[vds] @n.{$fda}.{$dev}.nsg13_hv_nmos[vdss]
  end
  foreach stage nip nin
    foreach dev xmt xm1 xm2 xm7 xm8 xm9 xm10 xm11 xm13
      save @n.{$channel}.x{$stage}.{$dev}.nsg13_hv_pmos[vds] @n.{$channel}.x{$stage}.{$dev}.nsg13_hv_pmos[vdss]
    end
    foreach dev xm3 xm4 xm5 xm6 xm12 xm14
      save @n.{$channel}.x{$stage}.{$dev}.nsg13_hv_nmos[vds] @n.{$channel}.x{$stage}.{$dev}.nsg13_hv_nmos[vdss]
    end
  end
end

tran 2n 12.5u

* Name the windows
let rest_from = 1.5u
let rest_to = 1.95u
let full_from = 1.5u
let full_to = 4.9u
let step_from = 4.9u
let step_to = 9.9u
let double_from = 9.9u
let double_to = 12.5u

* Measure the node levels
let vdiff = v(outp) - v(outn)
meas tran vdiff_rest avg vdiff from=1.5u to=1.95u
foreach window full double
  let start = {$window}_from
  let stop = {$window}_to
  foreach node fe in vdd outp outn
    let wave = v({$node})
    meas tran {$window}_{$node}_max max wave from=$&start to=$&stop
    meas tran {$window}_{$node}_min min wave from=$&start to=$&stop
  end
  foreach node outp_f outn_f
    let wave = v(xdut.{$node})
    meas tran {$window}_{$node}_max max wave from=$&start to=$&stop
    meas tran {$window}_{$node}_min min wave from=$&start to=$&stop
  end
  foreach node sump sumn
    let wave = v({$channel}.{$node})
    meas tran {$window}_{$node}_max max wave from=$&start to=$&stop
    meas tran {$window}_{$node}_min min wave from=$&start to=$&stop
  end
  foreach node tail foldp foldn gpp gnp gpn gnn
    let wave = v({$fda}.{$node})
    meas tran {$window}_fda_{$node}_max max wave from=$&start to=$&stop
    meas tran {$window}_fda_{$node}_min min wave from=$&start to=$&stop
  end
  foreach stage nip nin
    foreach node tail fn1 fn2 gp gn
      let wave = v({$channel}.x{$stage}.{$node})
      meas tran {$window}_{$stage}_{$node}_max max wave from=$&start to=$&stop
      meas tran {$window}_{$stage}_{$node}_min min wave from=$&start to=$&stop
    end
  end
  meas tran {$window}_vdiff_max max vdiff from=$&start to=$&stop
  meas tran {$window}_vdiff_min min vdiff from=$&start to=$&stop
end

* Measure the slopes in V/us
let slope_fe = deriv(v(fe)) / 1e6
let slope_vdiff = deriv(vdiff) / 1e6
let slope_outp_f = deriv(v(xdut.outp_f)) / 1e6
let slope_outn_f = deriv(v(xdut.outn_f)) / 1e6
let slope_outp = deriv(v(outp)) / 1e6
let slope_outn = deriv(v(outn)) / 1e6
foreach window full step double
  let start = {$window}_from
  let stop = {$window}_to
  foreach wave fe vdiff outp_f outn_f outp outn
    meas tran {$window}_slope_{$wave}_max max slope_{$wave} from=$&start to=$&stop
    meas tran {$window}_slope_{$wave}_min min slope_{$wave} from=$&start to=$&stop
  end
end

* Measure the least Vds - Vdsat of each device, and both at rest
if devices > 0
  foreach window rest full double
    let start = {$window}_from
    let stop = {$window}_to
    foreach dev xmt1 xmi1 xmi2 xmo1 xmo3 xmc3 xmc4 xml1 xml2 xma1 xma3
      let gap = @n.{$fda}.{$dev}.nsg13_hv_pmos[vds] - @n.{$fda}.{$dev}.nsg13_hv_pmos[vdss]
      meas tran {$window}_margin_fda_{$dev} min gap from=$&start to=$&stop
    end
    foreach dev xmf1 xmf2 xmf3 xmf4 xmf5 xmf6 xmc1 xmc2 xmo2 xmo4 xma2 xma4
      let gap = @n.{$fda}.{$dev}.nsg13_hv_nmos[vds] - @n.{$fda}.{$dev}.nsg13_hv_nmos[vdss]
      meas tran {$window}_margin_fda_{$dev} min gap from=$&start to=$&stop
    end
    foreach stage nip nin
      foreach dev xmt xm1 xm2 xm7 xm8 xm9 xm10 xm11 xm13
        let gap = @n.{$channel}.x{$stage}.{$dev}.nsg13_hv_pmos[vds] - @n.{$channel}.x{$stage}.{$dev}.nsg13_hv_pmos[vdss]
        meas tran {$window}_margin_{$stage}_{$dev} min gap from=$&start to=$&stop
      end
      foreach dev xm3 xm4 xm5 xm6 xm12 xm14
        let gap = @n.{$channel}.x{$stage}.{$dev}.nsg13_hv_nmos[vds] - @n.{$channel}.x{$stage}.{$dev}.nsg13_hv_nmos[vdss]
        meas tran {$window}_margin_{$stage}_{$dev} min gap from=$&start to=$&stop
      end
    end
  end
  foreach dev xmt1 xmi1 xmi2 xmo1 xmo3 xmc3 xmc4 xml1 xml2 xma1 xma3
    meas tran rest_vds_fda_{$dev} avg @n.{$fda}.{$dev}.nsg13_hv_pmos[vds] from=1.5u to=1.95u
    meas tran rest_vdsat_fda_{$dev} avg @n.{$fda}.{$dev}.nsg13_hv_pmos[vdss] from=1.5u to=1.95u
  end
  foreach dev xmf1 xmf2 xmf3 xmf4 xmf5 xmf6 xmc1 xmc2 xmo2 xmo4 xma2 xma4
    meas tran rest_vds_fda_{$dev} avg @n.{$fda}.{$dev}.nsg13_hv_nmos[vds] from=1.5u to=1.95u
    meas tran rest_vdsat_fda_{$dev} avg @n.{$fda}.{$dev}.nsg13_hv_nmos[vdss] from=1.5u to=1.95u
  end
  foreach stage nip nin
    foreach dev xmt xm1 xm2 xm7 xm8 xm9 xm10 xm11 xm13
      meas tran rest_vds_{$stage}_{$dev} avg @n.{$channel}.x{$stage}.{$dev}.nsg13_hv_pmos[vds] from=1.5u to=1.95u
      meas tran rest_vdsat_{$stage}_{$dev} avg @n.{$channel}.x{$stage}.{$dev}.nsg13_hv_pmos[vdss] from=1.5u to=1.95u
    end
    foreach dev xm3 xm4 xm5 xm6 xm12 xm14
      meas tran rest_vds_{$stage}_{$dev} avg @n.{$channel}.x{$stage}.{$dev}.nsg13_hv_nmos[vds] from=1.5u to=1.95u
      meas tran rest_vdsat_{$stage}_{$dev} avg @n.{$channel}.x{$stage}.{$dev}.nsg13_hv_nmos[vdss] from=1.5u to=1.95u
    end
  end
end
.endc

* jetcml tail device bench: one sg13_lv_nmos at Vds = 0.3 V, set to 200 and 230 uA
* ==============================================================================
* tail_device.sp    tail device saturation voltage and output slope
* ==============================================================================

* device size, replaced by jetcml/char/candidates.py
.param tail_w = 15u  tail_l = 0.5u  tail_ng = 10

* drain at 0.3 V, gate set by the search
vd      d       0       0.3
vg      g       0       0.6
xm      d       g       0       0       sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}

.control
set noaskquit

foreach target 200 230

  * gate voltage for the target: bisection in 30 steps between 0.2 and 1.0 V
  set vlo = 0.2
  set vhi = 1.0
  repeat 30
    let middle = ($vlo + $vhi) / 2
    set gate = "$&middle"
    alter vg = $gate
    op
    let drain = -i(vd) * 1e6
    if drain < $target
      set vlo = "$gate"
    else
      set vhi = "$gate"
    end
  end

  * every op makes a new plot and drops the vectors of the last one,
  * so each value is copied into a variable right after its op
  let middle = ($vlo + $vhi) / 2
  set gate = "$&middle"
  alter vg = $gate
  op
  let drain = -i(vd) * 1e6
  let saturation = @n.xm.nsg13_lv_nmos[vdss] * 1000
  set id_ua = "$&drain"
  set vdss_mv = "$&saturation"

  * drain current change from Vds = 0.25 to 0.35 V
  alter vd = 0.25
  op
  let drain = -i(vd)
  set id_low = "$&drain"
  alter vd = 0.35
  op
  let change = (-i(vd) - $id_low) * 1e6
  set di_ua = "$&change"
  alter vd = 0.3

  echo "vgs_{$target}_v = $gate"
  echo "id_{$target}_ua = $id_ua"
  echo "vdss_{$target}_mv = $vdss_mv"
  echo "di_{$target}_ua = $di_ua"
end
.endc

.end

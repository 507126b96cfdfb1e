# ==============================================================================
# cml_latch_p.rb    layout of the CML latch with PMOS loads on VBP
# ==============================================================================
# klayout -zz -r cells/cml_latch_p/cml_latch_p.rb -rd root=. -rd out=build/gds/cml_latch_p.gds

require File.join($root, "template", "latch.rb")
include Jetcml

# ------------------------------------------------------------------ sizes
TRACK_W     = 12.0     # total width
TRACK_NG    = 8
REGEN_W     = 12.0
REGEN_NG    = 8
CLOCK_W     = 16.0
CLOCK_NG    = 12
PAIR_L      = 0.13
LOAD_W      = 4.0
LOAD_L      = 0.13
LOAD_NG     = 8

# ------------------------------------------------------------------ loads
# Each load sits in the upper PMOS band under its regeneration device, drains
# up to the output bus and sources down to VDD. The gate combs run below the
# fingers and meet on the centre line, so one contact serves both loads.
LOAD_Y      = 4.26     # pSD.d1 from the ntap strip
LOAD_CLEAR  = 0.90     # inner Activ edge from the regeneration device's inner edge
LOAD_COMB   = [4.00, 4.13]     # Gat.d from the ntap strip
VBP_RUN     = [4.22, 4.38]     # M1.e from the VDD rail
VBP_VIA_Y   = 6.21

load = Device.new(LOAD_W, LOAD_L, LOAD_NG)
# The gate ends must stay Gat.b clear of the pair gate combs at y = 5.25.
raise "load fingers above 0.625 um reach the pair gate combs" if load.finger > 0.625 + 1e-9

latch = Latch.new("cml_latch_p",
                  track:        [TRACK_W, PAIR_L, TRACK_NG],
                  regeneration: [REGEN_W, PAIR_L, REGEN_NG],
                  clock:        [CLOCK_W, PAIR_L, CLOCK_NG])

latch.draw do |cell, side|
  x = side.inner_edge - LOAD_CLEAR - load.span
  raise "the loads reach the D and D_N pins" if x < side.load_limit
  cell.pmos(load.w, load.l, load.ng, x, LOAD_Y, mirror_about: side.mirror)

  # drains up to the bus, sources down to the rail
  (0..load.ng).each do |k|
    x1, x2 = side.xs(load.region(x, k) - 0.08, load.region(x, k) + 0.08)
    if k.odd?
      cell.box(:metal1, x1, LOAD_Y + load.finger, x2, side.bus_bottom)
    else
      cell.box(:metal1, x1, VDD_Y, x2, LOAD_Y)
    end
  end

  # gate comb to the centre line
  x1, x2 = side.xs(side.left? ? x - 0.43 : load.gate_left(x, 0), side.centre)
  cell.box(:gatpoly, x1, LOAD_COMB[0], x2, LOAD_COMB[1])
  next unless side.left?

  # VBP contact, along under the pairs to the left edge and up to the strap.
  # That column is the only one that the TRACK and HOLD buses leave free.
  gate = x - 0.28
  cell.box(:gatpoly, gate - 0.15, LOAD_COMB[0], gate + 0.15, 4.45)
  cell.gate_contact(gate, (VBP_RUN[0] + VBP_RUN[1]) / 2.0)
  column = side.column_x
  cell.box(:metal1, column - 0.105, VBP_RUN[0], gate, VBP_RUN[1])
  cell.box(:metal1, column - 0.105, VBP_RUN[0], column + 0.105, VBP_VIA_Y + 0.145)
  cell.centred_box(:via1, column, VBP_VIA_Y, VIA_SIZE, VIA_SIZE)
  cell.box(:metal2, column - 0.10, VBP_VIA_Y - 0.145, column + 0.10, VBP_Y)
end

latch.write($out)

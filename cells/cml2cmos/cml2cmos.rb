# ==============================================================================
# cml2cmos.rb    layout of the CML to CMOS converter
# ==============================================================================
# klayout -zz -r cells/cml2cmos/cml2cmos.rb -rd root=. -rd out=build/gds/cml2cmos.gds

require File.join($root, "template", "latch.rb")
include Jetcml

# ------------------------------------------------------------------ sizes
PAIR_W      = 3.0      # total width
PAIR_NG     = 4
DIODE_W     = 3.0
DIODE_NG    = 4
OUTPUT_W    = 4.5
OUTPUT_NG   = 6
INV_N_W     = 1.0
INV_N_NG    = 2
INV_P_W     = 2.0
INV_P_NG    = 4
GATE_L      = 0.13
TAILS       = 3        # unit tails side by side

# ------------------------------------------------------------------ floor plan
# The unit tails fill the lower band and share the sources where they meet. The pair
# sits on the centre line in the upper NMOS band with the mirror right under
# it, and the inverter stands on the output side of the mirror.
REGION      = 0.30     # source or drain diffusion of a PCell finger
STRAP       = 0.16     # PCell Metal1 strap inside a diffusion
LANDING     = [0.21, 0.29]     # Metal1 under a Via1, V1.c on the sides, V1.c1 at the ends
PAD         = 0.30     # GatPoly pad of a gate contact, Cnt.d
GATE_X      = 0.28     # gate contact centre left of its device, Cnt.e
COVER       = 0.13     # half the Metal1 over a gate contact, M1.c1
COLUMN      = 0.20     # Metal2 riser, M2.a
POLY_ACTIV  = 0.07     # Gat.d
NWELL_OVER  = 0.31     # NW.c
NWELL_SPACE = 0.31     # NW.d
PSD_OVER    = 0.30     # pSD.i, as the PMOS PCell draws it
LOAD_Y      = 4.26     # pSD.d1 from the ntap strip
TAIL_Y      = 0.48     # pSD.j from the ptap strip
PMOS_BAND   = 0.68     # upper PMOS band, 4.26 to 4.94
PIN_TOP     = 6.30     # top of the signal pin band
LOAD_COMB   = [4.00, 4.13]     # Gat.d from the ntap strip
TAIL_COMB   = [0.22, 0.35]     # Gat.d from the ptap strip
PIN_BAR     = [5.96, 6.25]     # a Via1 landing under the top of the pin band
SOURCE_BUS  = [6.96, 7.12]     # M1.e from the VSS rail
TAIL_BUS    = [2.16, 2.42]
TAIL_X      = 0.62     # room for the tail gate contact on the left
TAIL_END    = 0.36     # Activ to the right edge, half of Act.b and more

pair   = Device.new(PAIR_W, GATE_L, PAIR_NG)
diode  = Device.new(DIODE_W, GATE_L, DIODE_NG)
output = Device.new(OUTPUT_W, GATE_L, OUTPUT_NG)
inv_n  = Device.new(INV_N_W, GATE_L, INV_N_NG)
inv_p  = Device.new(INV_P_W, GATE_L, INV_P_NG)
tail   = Device.new(UNIT_TAIL["w"], UNIT_TAIL["l"], UNIT_TAIL["ng"])

# The 0.75 um mirror fingers are taller than the PMOS band, and their PCell
# NWell rises 0.07 um above it. The pair and the inverter NMOS are therefore
# placed NW.d above that NWell, not at 5.56 um.
mirror_top = LOAD_Y + diode.finger
pair_y     = mirror_top + NWELL_OVER + NWELL_SPACE
drain_bus  = [mirror_top + M1_SPACE, mirror_top + M1_SPACE + STRAP]
bus_y      = (drain_bus[0] + drain_bus[1]) / 2.0
pair_comb  = [pair_y + pair.finger + ENDCAP, pair_y + pair.finger + ENDCAP + GATE_L]
inv_comb   = [LOAD_Y + inv_p.finger + ENDCAP, LOAD_Y + inv_p.finger + ENDCAP + GATE_L]
y_bar      = [pair_y - M1_SPACE - LANDING[1], pair_y - M1_SPACE]

raise "the mirror devices need fingers of one width" unless diode.finger == output.finger
raise "the inverter PMOS leaves the PMOS band" if inv_p.finger > PMOS_BAND + 1e-9
raise "the inverter NMOS reaches above the pin band" if pair_y + inv_n.finger > PIN_TOP + 1e-9
raise "the pair combs reach the TAIL bus" if pair_comb[1] > SOURCE_BUS[0]

# Neighbouring tails overlap by one source diffusion and set the width. The site
# count is made odd, which puts a Metal2 track on the centre line, so that
# both mirrored input pins land on tracks.
tail_xs = (0...TAILS).map { |k| TAIL_X + k * (tail.span - REGION) }
sites   = ((tail_xs.last + tail.span + TAIL_END) / SITE_WIDTH - 1e-6).ceil
sites  += 1 if sites.even?
cell    = Cell.new("cml2cmos", sites)
centre  = cell.width / 2.0

pair_x     = centre + REGION / 2 - pair.span
diode_x    = centre + REGION / 2 - diode.span
output_x   = centre - REGION / 2
out_pad_x  = output_x + output.span + POLY_ACTIV + PAD / 2
inverter_x = out_pad_x + GATE_X

def strap(cell, x, y1, y2)
  cell.box(:metal1, x - STRAP / 2, [y1, y2].min, x + STRAP / 2, [y1, y2].max)
end

def regions(device, origin, parity)
  (0..device.ng).select { |k| k % 2 == parity }.map { |k| device.region(origin, k) }
end

# ------------------------------------------------------------------ devices
cell.nmos(pair.w, pair.l, pair.ng, pair_x, pair_y)
cell.nmos(pair.w, pair.l, pair.ng, pair_x, pair_y, mirror_about: centre)
cell.pmos(diode.w, diode.l, diode.ng, diode_x, LOAD_Y)
cell.pmos(output.w, output.l, output.ng, output_x, LOAD_Y)
cell.pmos(inv_p.w, inv_p.l, inv_p.ng, inverter_x, LOAD_Y)
cell.nmos(inv_n.w, inv_n.l, inv_n.ng, inverter_x, pair_y)
tail_xs.each { |x| cell.nmos(tail.w, tail.l, tail.ng, x, TAIL_Y) }

# The pSD of the output device and of the inverter PMOS are closer than
# pSD.b, so the gap between them is filled.
cell.box(:psd, output_x + output.span, LOAD_Y - PSD_OVER, inverter_x, LOAD_Y + inv_p.finger + PSD_OVER)

# ------------------------------------------------------------------ pair, drawn on the left and mirrored
# XM1 (A_N, MIRROR) is the left half and XM2 (A, OUT) its mirror image. The
# gate combs are drawn above the fingers, so that no drain crosses an input.
halves = [->(x) { x }, ->(x) { 2.0 * centre - x }]
gate_x = pair_x - GATE_X
track  = SITE_WIDTH * ((gate_x / SITE_WIDTH - 0.5).floor + 0.5)
pad_y  = (PIN_BAR[0] + PIN_BAR[1]) / 2.0

halves.zip(["A_N", "A"]).each do |at, name|
  x1, x2 = [at.call(gate_x - PAD / 2), at.call(pair.gate_right(pair_x, pair.ng - 1))].sort
  cell.box(:gatpoly, x1, pair_comb[0], x2, pair_comb[1])
  x1, x2 = [at.call(gate_x - PAD / 2), at.call(gate_x + PAD / 2)].sort
  cell.box(:gatpoly, x1, pad_y - PAD / 2, x2, pair_comb[1])
  cell.gate_contact(at.call(gate_x), pad_y)

  # pin out to the next track, clear of the outer source strap
  x1, x2 = [at.call(track - LANDING[1] / 2), at.call(gate_x + COVER)].sort
  cell.pin(name, :metal1, x1, PIN_BAR[0], x2, PIN_BAR[1])

  regions(pair, pair_x, 1).each { |x| strap(cell, at.call(x), drain_bus[0], pair_y) }
  regions(pair, pair_x, 0).each { |x| strap(cell, at.call(x), pair_y, SOURCE_BUS[1]) }
end

# TAIL over the combs, down the centre line
sources = regions(pair, pair_x, 0)
cell.box(:metal1, sources.first - STRAP / 2, SOURCE_BUS[0], 2.0 * centre - sources.first + STRAP / 2, SOURCE_BUS[1])
source_y = pair_y + pair.finger / 2.0
tail_y   = (TAIL_BUS[0] + TAIL_BUS[1]) / 2.0
cell.centred_box(:metal1, centre, source_y, LANDING[0], LANDING[1])
cell.via1(centre, source_y, metal1: false)
cell.box(:metal2, centre - COLUMN / 2, tail_y, centre + COLUMN / 2, source_y)
cell.via1(centre, tail_y, metal1: false)

# ------------------------------------------------------------------ mirror
# diode under XM1, output device under XM2, one source on the centre line
[[diode, diode_x], [output, output_x]].each do |device, x|
  regions(device, x, 0).each { |source| strap(cell, source, VDD_Y, LOAD_Y) }
  regions(device, x, 1).each { |drain| strap(cell, drain, mirror_top, drain_bus[1]) }
end

# MIRROR. The comb is taken up beside the diode on poly to a contact on the
# drain bus, because a Metal1 column there would run 0.22 um from a VDD strap.
mirror_x = diode_x - GATE_X
cell.box(:gatpoly, mirror_x - GATE_L / 2, LOAD_COMB[0], output.gate_right(output_x, output.ng - 1), LOAD_COMB[1])
cell.box(:gatpoly, mirror_x - GATE_L / 2, LOAD_COMB[0], mirror_x + GATE_L / 2, bus_y)
cell.gate_contact(mirror_x, bus_y)
cell.box(:metal1, mirror_x - COVER, drain_bus[0], diode.region(diode_x, diode.ng - 1) + STRAP / 2, drain_bus[1])

# OUT along to the inverter gate contact
cell.box(:metal1, output.region(output_x, 1) - STRAP / 2, drain_bus[0], out_pad_x + COVER, drain_bus[1])

# ------------------------------------------------------------------ inverter
# comb above the PMOS, first two gates straight up into the NMOS
cell.gate_contact(out_pad_x, inv_comb[1] + PAD / 2)
cell.box(:gatpoly, out_pad_x - PAD / 2, inv_comb[0], inv_p.gate_right(inverter_x, inv_p.ng - 1), inv_comb[1])
inv_n.ng.times do |k|
  cell.box(:gatpoly, inv_n.gate_left(inverter_x, k), inv_comb[1], inv_n.gate_right(inverter_x, k), pair_y - ENDCAP)
end

regions(inv_p, inverter_x, 0).each { |source| strap(cell, source, VDD_Y, LOAD_Y) }
regions(inv_n, inverter_x, 0).each { |source| strap(cell, source, pair_y + inv_n.finger, CELL_HEIGHT) }

# Y bar and riser to the NMOS drain
drains = regions(inv_p, inverter_x, 1)
strap(cell, drains.first, LOAD_Y + inv_p.finger, pair_y)
drains.drop(1).each { |drain| strap(cell, drain, LOAD_Y + inv_p.finger, y_bar[1]) }
cell.pin("Y", :metal1, drains.first - STRAP / 2, y_bar[0], drains.last + STRAP / 2, y_bar[1])

# ------------------------------------------------------------------ tails
tail_drains  = tail_xs.flat_map { |x| regions(tail, x, 1) }
tail_sources = tail_xs.flat_map { |x| regions(tail, x, 0) }.uniq
tail_drains.each { |x| strap(cell, x, TAIL_Y + tail.finger, TAIL_BUS[1]) }
cell.box(:metal1, tail_drains.first - STRAP / 2, TAIL_BUS[0], tail_drains.last + STRAP / 2, TAIL_BUS[1])
tail_sources.each { |x| strap(cell, x, 0.0, TAIL_Y) }

# one gate comb under every tail, contact at the left end, up to the VBN strap
tail_gate_x = TAIL_X - GATE_X
cell.box(:gatpoly, tail_gate_x - PAD / 2, TAIL_COMB[0], tail.gate_right(tail_xs.last, tail.ng - 1), TAIL_COMB[1])
cell.gate_contact(tail_gate_x, TAIL_Y)
cell.box(:metal1, tail_gate_x - COVER, TAIL_Y - CONT_SIZE / 2, tail_gate_x + COVER, VBN_Y)
cell.via1(tail_gate_x, VBN_Y, metal2: false)

cell.write($out)

# ==============================================================================
# cml_bias.rb    layout of the constant-gm bias cell
# ==============================================================================
# klayout -zz -r cells/cml_bias/cml_bias.rb -rd root=. -rd out=build/gds/cml_bias.gds

require File.join($root, "template", "latch.rb")
include Jetcml

# ------------------------------------------------------------------ bands
# NMOS sit in the lower band with their gate combs below, PMOS above the VDD
# rail in an NWell that is drawn up to 6.57 um away from the cell's sides,
# with their gate combs above. Every gate has its contact left of its device.
LOW_Y       = 0.48     # pSD.j from the ptap strip
HIGH_Y      = 4.26     # pSD.d1 from the ntap strip
LOW_COMB    = [0.22, 0.35]     # Gat.d from the ptap strip
HIGH_NWELL  = 6.57     # NW.c over 2 um PMOS fingers
RES_Y       = 2.71     # rppd bodies under the VDD rail, implant 0.24 um off the ntap
DIVIDER_Y   = [0.69, 1.55, 2.41]     # EXTB.c from the pSD of the ptap strip
NWELL_CUT   = 3.39     # NW.c of the ntap strip, left over the divider

# ------------------------------------------------------------------ Metal2 rows
# Lower rows start Metal2's spacing above the VBN strap and stop where a Via1
# landing still clears the VDD rail. Upper rows lie on the PMOS fingers.
L1, L2, L3, L4, L5 = 1.35, 1.76, 2.17, 2.58, 2.99
U1, U2, U3, U4     = 4.47, 4.88, 5.29, 5.70

# ------------------------------------------------------------------ pieces
REGION      = 0.30
STRAP       = 0.16
LANDING     = [0.21, 0.29]
COLUMN      = 0.26     # Metal1 of a gate contact carried up or down
ROW         = 0.20     # Metal2 row
GATE_X      = 0.28     # gate contact centre left of its device
GAP         = 0.70     # Activ to Activ where a gate column runs between
DIVIDER_W   = 0.5
DIVIDER_L   = 2.5
DIVIDER_PITCH = DIVIDER_L + 2 * RHIGH_HEAD + 0.18     # Gat.b between heads
R2_L        = 50.0
RES_W       = 0.5

# ------------------------------------------------------------------ core resistor
# R1 is eight rsil segments and one rppd segment in series, on the substrate
# with the NWell taken out around them but for the ntap strip. The rsil rows
# lie four in each band, Gat.b apart, the lowest EXTB.c above the pSD of the
# ptap strip and the highest EXTB.c below the one at the top. The first row
# sits further right, so that its head can climb past the others to NS. The
# rppd segment ends the last row and takes R1 to the top VSS rail. rsil rises
# with temperature much faster than rppd, so the rppd share of R1 sets how
# the core current follows temperature.
R1_SEG_L    = 87.75
R1_RPPD_L   = 5.89
R1_RPPD_GAP = 2.0              # from the last rsil head to the rppd segment
R1_RPPD_Y   = 6.37             # its EXTBlock EXTB.c below the pSD at the top
R1_X        = 1.20
R1_SHIFT    = 0.50
R1_LOW      = [0.67, 1.35, 2.03, 2.71]
R1_HIGH     = [4.35, 5.03, 5.71, 6.39]
R1_NWELL    = [0.86, 4.17]     # NWell cut from x, and up from y above the ntap
R1_BLOCK    = 120.0            # devices start this far right
LOW_PLACES  = { "rppd" => 0.30, "rhigh" => 0.26 }

# A device of the template's latch generator placed at x in its band
class Mos < Device
  attr_reader :kind, :x

  def initialize(kind, w, l, ng, x)
    super(w, l, ng)
    @kind = kind
    @x = x
  end

  def right
    x + span
  end

  def y
    kind == :nmos ? LOW_Y : HIGH_Y
  end

  def top
    y + finger
  end

  def region(k)
    super(x, k)
  end

  def gate_x
    x - GATE_X
  end

  def last_drain
    region(ng.odd? ? ng : ng - 1)
  end

  # gate contact height: at the comb end below an NMOS, above a PMOS
  def pad_y
    kind == :nmos ? LOW_Y : top
  end
end

class BiasCell < Cell
  def device(mos)
    if mos.kind == :nmos
      nmos(mos.w, mos.l, mos.ng, mos.x, mos.y)
      comb = LOW_COMB
    else
      pmos(mos.w, mos.l, mos.ng, mos.x, mos.y)
      comb = [mos.top + 0.13, mos.top + 0.26]
    end
    last = mos.x + REGION + 0.04 + (mos.ng - 1) * mos.pitch + mos.l
    box(:gatpoly, mos.gate_x - 0.15, comb[0], last, comb[1])
    gate_contact(mos.gate_x, mos.pad_y)
  end

  def strap(x, y1, y2)
    box(:metal1, x - STRAP / 2, [y1, y2].min, x + STRAP / 2, [y1, y2].max)
  end

  # Via1 onto a Metal2 row; the Metal2 landing keeps to the row's height so
  # that rows 0.41 um apart hold M2.b
  def landing(x, y)
    centred_box(:metal1, x, y, LANDING[0], LANDING[1])
    row_via(:via1, x, y)
  end

  def row_via(via, x, y)
    centred_box(via, x, y, VIA_SIZE, VIA_SIZE)
    centred_box(:metal2, x, y, VIA_SIZE + 0.10, ROW)
  end

  # a source or drain region on a row: on its strap, or with the strap carried
  # past the finger to the row
  def region_to(mos, k, row)
    x = mos.region(k)
    if row > mos.top - LANDING[1] / 2
      strap(x, mos.top, row + LANDING[1] / 2)
    elsif row < mos.y + LANDING[1] / 2
      strap(x, mos.y, row - LANDING[1] / 2)
    end
    landing(x, row)
  end

  def regions_to(mos, parity, row)
    (0..mos.ng).select { |k| k % 2 == parity }.each { |k| region_to(mos, k, row) }
  end

  # the gate contact's Metal1 carried to a row
  def gate_to(mos, row)
    x = mos.gate_x
    if row > mos.pad_y
      box(:metal1, x - COLUMN / 2, mos.pad_y - 0.08, x + COLUMN / 2, row + LANDING[1] / 2)
    else
      box(:metal1, x - COLUMN / 2, row - LANDING[1] / 2, x + COLUMN / 2, mos.pad_y + 0.08)
    end
    row_via(:via1, x, row)
  end

  # a rail: sources down to VSS at y = 0 or VDD at the middle rail
  def regions_to_rail(mos, parity)
    rail = mos.kind == :nmos ? 0.0 : VDD_Y
    (0..mos.ng).select { |k| k % 2 == parity }.each { |k| strap(mos.region(k), rail, mos.y) }
  end

  def row(y, x1, x2)
    box(:metal2, [x1, x2].min - 0.145, y - ROW / 2, [x1, x2].max + 0.145, y + ROW / 2)
  end

  # Metal3 from one row to another, or to a strap
  def riser(x, y1, y2)
    [y1, y2].each { |y| row_via(:via2, x, y) }
    box(:metal3, x - 0.10, [y1, y2].min - 0.145, x + 0.10, [y1, y2].max + 0.145)
  end
end

# ------------------------------------------------------------------ lower band
xmrt = Mos.new(:nmos, UNIT_TAIL["w"], UNIT_TAIL["l"], UNIT_TAIL["ng"], R1_BLOCK + 0.62)
xmrc = Mos.new(:nmos, 8.0,  0.13, 6,  xmrt.right + GAP)
xmrd = Mos.new(:nmos, 10.0, 0.13, 8,  xmrc.right + GAP)
xma1 = Mos.new(:nmos, 2.0,  0.5,  2,  xmrd.right + GAP)
xma2 = Mos.new(:nmos, 2.0,  0.5,  2,  xma1.right + GAP)
xmat = Mos.new(:nmos, 1.0,  1.0,  1,  xma2.right + GAP)
xmn3 = Mos.new(:nmos, 4.0,  1.0,  4,  xmat.right + GAP)
xmn4 = Mos.new(:nmos, 4.0,  1.0,  4,  xmn3.right + GAP)
divider_x = xmn4.right + 0.80
divider_right = divider_x + 5 * DIVIDER_PITCH - 0.18
xmn1 = Mos.new(:nmos, 1.0,  1.0,  1,  divider_right + 1.16)
xmnb = Mos.new(:nmos, 1.0,  1.0,  1,  xmn1.right + GAP)
xms2 = Mos.new(:nmos, 1.0,  1.0,  1,  xmnb.right + GAP)
xms3 = Mos.new(:nmos, 0.5,  2.0,  1,  xms2.right + GAP)
xmn2 = Mos.new(:nmos, 4.0,  1.0,  4,  xms3.right + GAP)
xmn2c = Mos.new(:nmos, 4.0, 0.5,  4,  xmn2.right + GAP)
xmn5 = Mos.new(:nmos, 7.0,  1.0,  7,  xmn2c.right + GAP)
xmn5c = Mos.new(:nmos, 21.0, 0.5, 14, xmn5.right + GAP)
xmd  = Mos.new(:nmos, UNIT_TAIL["w"], UNIT_TAIL["l"], UNIT_TAIL["ng"], xmn5c.right + GAP)

# ------------------------------------------------------------------ upper band
xmc  = Mos.new(:pmos, 8.0,  8.0,  4,  R1_BLOCK + 2.0)
xmrl = Mos.new(:pmos, 4.0,  0.13, 8,  xmc.right + GAP)
xmp1 = Mos.new(:pmos, 2.0,  1.0,  1,  xmrl.right + GAP)
xmo1 = Mos.new(:pmos, 2.0,  1.0,  1,  xmp1.right + GAP)
xmp2 = Mos.new(:pmos, 2.0,  1.0,  1,  xmo1.right + GAP)
xmo2 = Mos.new(:pmos, 2.0,  1.0,  1,  xmp2.right + GAP)
xmpb = Mos.new(:pmos, 9.0,  1.5,  5,  xmo2.right + 6.08)
xmp3 = Mos.new(:pmos, 9.0,  1.5,  5,  xmpb.right + GAP)
xmp4 = Mos.new(:pmos, 9.0,  1.5,  5,  xmp3.right + GAP)
xms1 = Mos.new(:pmos, 0.5,  3.0,  1,  xmp4.right + GAP)
xmp6 = Mos.new(:pmos, 16.0, 0.5,  8,  xms1.right + 3.62)
xmp7 = Mos.new(:pmos, 64.0, 0.5,  32, xmp6.right + GAP)

sites = ((xmd.right + 0.36) / SITE_WIDTH - 1e-6).ceil
cell = BiasCell.new("cml_bias", sites)

# ------------------------------------------------------------------ wells
# The PMOS NWell runs up past the template band away from the cell's sides,
# and the band itself is taken out under the divider, whose rhigh units lie
# on the substrate.
cell.box(:nwell, xmc.x - 0.31, NWELL_TOP - 0.10, xmp7.right + 0.31, HIGH_NWELL)
cell.clear(:nwell, divider_x - 0.5, NWELL_BOTTOM, divider_right + 0.5, NWELL_CUT)

# ------------------------------------------------------------------ replica and amplifier
[xmrt, xmrc, xmrd, xma1, xma2, xmat, xmn3, xmn4, xmc, xmrl, xmp1, xmo1, xmp2, xmo2].each { |mos| cell.device(mos) }

# replica stack: RB on L1, RA on L2, REP on L1 and up to U1
cell.regions_to_rail(xmrt, 0)
cell.gate_to(xmrt, VBN_Y)
cell.regions_to(xmrt, 1, L1)
cell.regions_to(xmrc, 0, L1)
cell.row(L1, xmrt.region(1), xmrc.region(xmrc.ng))
cell.regions_to(xmrc, 1, L2)
cell.regions_to(xmrd, 0, L2)
cell.row(L2, xmrc.region(1), xmrd.region(xmrd.ng))
[xmrc, xmrd].each { |mos| cell.box(:metal1, mos.gate_x - COLUMN / 2, LOW_Y - 0.08, mos.gate_x + COLUMN / 2, VDD_Y) }
rep_riser = xmrd.right
cell.regions_to(xmrd, 1, L1)
cell.gate_to(xma1, L1)
cell.row(L1, xmrd.region(1), xma1.gate_x)
cell.riser(rep_riser, L1, U1)
cell.regions_to(xmrl, 1, U1)
cell.row(U1, rep_riser, xmrl.last_drain)
cell.regions_to_rail(xmrl, 0)

# VBP: replica load gate, capacitor gate and amplifier output up to the strap
[xmrl, xmc].each do |mos|
  cell.box(:metal1, mos.gate_x - COLUMN / 2, mos.pad_y - 0.08, mos.gate_x + COLUMN / 2, VBP_Y + LANDING[1] / 2)
  cell.via1(mos.gate_x, VBP_Y, metal2: false)
end
(0..xmc.ng).each { |k| cell.strap(xmc.region(k), VDD_Y, xmc.y) }

# amplifier tail AT on L2
cell.regions_to(xma1, 0, L2)
cell.regions_to(xma2, 0, L2)
cell.regions_to(xmat, 1, L2)
cell.regions_to_rail(xmat, 0)
cell.row(L2, xma1.region(0), xmat.region(1))

# A1 and A2 from the pair up to the PMOS diodes and mirrors
a1_riser = xma1.region(1) + 0.45
a2_riser = xma2.region(1) + 0.45
cell.regions_to(xma1, 1, L3)
cell.row(L3, xma1.region(1), a1_riser)
cell.riser(a1_riser, L3, U2)
cell.gate_to(xmp1, U2)
cell.regions_to(xmp1, 1, U2)
cell.gate_to(xmo1, U2)
cell.row(U2, a1_riser, xmo1.gate_x)
cell.regions_to(xma2, 1, L3)
cell.row(L3, xma2.region(1), a2_riser)
cell.riser(a2_riser, L3, U3)
cell.gate_to(xmp2, U3)
cell.regions_to(xmp2, 1, U3)
cell.gate_to(xmo2, U3)
cell.row(U3, a2_riser, xmo2.gate_x)
[xmp1, xmo1, xmp2, xmo2].each { |mos| cell.regions_to_rail(mos, 0) }

# A3 from the second mirror down to the NMOS mirror
a3_riser = xmo2.region(1) + 0.45
cell.regions_to(xmo2, 1, U4)
cell.row(U4, xmo2.region(1), a3_riser)
cell.riser(a3_riser, U4, L1)
cell.gate_to(xmn3, L1)
cell.regions_to(xmn3, 1, L1)
cell.gate_to(xmn4, L1)
cell.row(L1, xmn3.gate_x, a3_riser)
[xmn3, xmn4].each { |mos| cell.regions_to_rail(mos, 0) }

# amplifier output VBP: the mirror's drain and the NMOS mirror's drains
cell.strap(xmo1.region(1), xmo1.top, VBP_Y + LANDING[1] / 2)
cell.via1(xmo1.region(1), VBP_Y, metal2: false)
vbp_riser = xmn4.region(xmn4.ng - 1) + 0.45
cell.regions_to(xmn4, 1, L2)
cell.row(L2, xmn4.region(1), vbp_riser)
cell.riser(vbp_riser, L2, VBP_Y)

# ------------------------------------------------------------------ reference divider
# Fifteen rhigh units, five to a row, run from VDD at the top right through the
# top row to the left, back along the middle row and out at the bottom left.
unit_x = ->(slot) { divider_x + slot * DIVIDER_PITCH }
DIVIDER_Y.each do |y|
  5.times { |slot| cell.rhigh_horizontal(DIVIDER_W, DIVIDER_L, unit_x.call(slot), y) }
end
head_left  = ->(slot) { unit_x.call(slot) + 0.02 }
head_right = ->(slot) { unit_x.call(slot) + DIVIDER_L + 2 * RHIGH_HEAD - 0.28 }
DIVIDER_Y.each do |y|
  4.times do |slot|
    cell.box(:metal1, head_right.call(slot), y + 0.02, head_left.call(slot + 1) + 0.26, y + 0.48)
  end
end
top_y, middle_y, bottom_y = DIVIDER_Y[2], DIVIDER_Y[1], DIVIDER_Y[0]
cell.box(:metal1, head_right.call(4), top_y + 0.02, head_right.call(4) + 0.26, VDD_Y)
cell.box(:metal1, head_left.call(0), middle_y + 0.02, head_left.call(0) + 0.26, top_y + 0.48)
cell.box(:metal1, head_right.call(4), bottom_y + 0.02, head_right.call(4) + 0.26, middle_y + 0.48)
cell.box(:metal1, head_left.call(0), 0.0, head_left.call(0) + 0.26, bottom_y + 0.48)

# REF between the fourth and fifth unit from VDD, along L5 to the pair
ref_x = (head_right.call(0) + head_left.call(1) + 0.26) / 2.0
cell.box(:metal1, ref_x - 0.105, top_y + 0.02, ref_x + 0.105, L5 + LANDING[1] / 2)
cell.centred_box(:via1, ref_x, L5, VIA_SIZE, VIA_SIZE)
cell.gate_to(xma2, L5)
cell.row(L5, xma2.gate_x, ref_x)

# ------------------------------------------------------------------ core
[xmn1, xmnb, xmn2, xmn2c, xmn5, xmn5c, xmd, xmpb, xmp3, xmp4, xmp6, xmp7].each { |mos| cell.device(mos) }
[xmn1, xmnb, xmn5, xmd].each { |mos| cell.regions_to_rail(mos, 0) }
[xmpb, xmp3, xmp4, xmp6, xmp7].each { |mos| cell.regions_to_rail(mos, 0) }

# NG on L3 from the amplifier tail to MN5, up to MP4's drains on U2
ng_riser = xmp4.region(3) - 0.45
cell.gate_to(xmat, L3)
cell.gate_to(xmn1, L3)
cell.regions_to(xmn1, 1, L3)
cell.gate_to(xmn2, L3)
cell.gate_to(xmn5, L3)
cell.row(L3, xmat.gate_x, xmn5.gate_x)
cell.riser(ng_riser, L3, U2)
cell.regions_to(xmp4, 1, U2)
cell.row(U2, xmp4.region(1), xmp4.last_drain)

# PG on U1 over the PMOS mirror, down to MN2C's drains on L2
pg_riser = xmn2c.region(1) + 0.45
cell.gate_to(xmpb, U1)
cell.gate_to(xmp3, U1)
cell.regions_to(xmp3, 1, U1)
cell.gate_to(xmp4, U1)
cell.row(U1, xmpb.gate_x, pg_riser)
cell.riser(pg_riser, U1, L2)
cell.regions_to(xmn2c, 1, L2)
cell.row(L2, xmn2c.region(1), xmn2c.last_drain)

# Y on L1 between MN2 and its cascode, NS on L4 to R1
cell.regions_to(xmn2, 1, L1)
cell.regions_to(xmn2c, 0, L1)
cell.row(L1, xmn2.region(1), xmn2c.region(xmn2c.ng))
cell.regions_to(xmn2, 0, L4)

# VC on U3 from MPB's drains to MN2C and MN5C and to R2
r2_x = xmn2c.region(0) - 2.6
vc_mn2c = xmn2c.gate_x + 0.45
vc_mn5c = xmn5c.gate_x - 0.45
r2_vc = r2_x + R2_L + 2 * RPPD_HEAD - 0.15
cell.regions_to(xmpb, 1, U3)
cell.row(U3, xmpb.region(1), r2_vc + 0.6)
cell.gate_to(xmn2c, L4)
cell.row(L4, xmn2c.gate_x, vc_mn2c)
cell.riser(vc_mn2c, L4, U3)
cell.gate_to(xmn5c, L2)
cell.row(L2, vc_mn5c, xmn5c.gate_x)
cell.riser(vc_mn5c, L2, U3)

# NB on L5 from MNB to R2
cell.gate_to(xmnb, L5)
cell.regions_to(xmnb, 1, L5)
cell.row(L5, xmnb.gate_x, r2_x + 0.15)

# rppd R2 from NB to VC
cell.rppd_horizontal(RES_W, R2_L, r2_x, RES_Y)
cell.landing(r2_x + 0.15, L5)
cell.landing(r2_vc, L5)
cell.row(L5, r2_vc, r2_vc + 0.6)
cell.riser(r2_vc + 0.6, L5, U3)

# Y5 on L1 between MN5 and its cascode, PD on L2 up to the PMOS pair on U1
cell.regions_to(xmn5, 1, L1)
cell.regions_to(xmn5c, 0, L1)
cell.row(L1, xmn5.region(1), xmn5c.region(xmn5c.ng))
pd_riser = xmn5c.region(1) + 0.45
cell.regions_to(xmn5c, 1, L2)
cell.row(L2, xmn5c.region(1), xmn5c.last_drain)
cell.riser(pd_riser, L2, U1)
cell.gate_to(xmp6, U1)
cell.regions_to(xmp6, 1, U1)
cell.gate_to(xmp7, U1)
cell.row(U1, xmp6.gate_x, pd_riser)

# VBN: MP7's drains on U2 down to the strap, the diode on the strap
vbn_riser = xmp7.region(xmp7.ng) + 0.45
cell.regions_to(xmp7, 1, U2)
cell.row(U2, xmp7.region(1), vbn_riser)
cell.riser(vbn_riser, U2, VBN_Y)
cell.gate_to(xmd, VBN_Y)
cell.regions_to(xmd, 1, VBN_Y)

# ------------------------------------------------------------------ core resistor
# NS runs on L4 to the first row's right head, which climbs to it; the rows
# then turn at alternate ends, the fourth crosses the VDD rail on Metal2 to
# the fifth, and the last runs on into the rppd segment, which ends on the top
# VSS rail.
rows = R1_LOW + R1_HIGH
lefts = rows.each_with_index.map { |_, k| k.zero? ? R1_X + R1_SHIFT : R1_X }
rows.zip(lefts).each { |y, x| cell.rsil_horizontal(RES_W, R1_SEG_L, x, y) }
head_l = ->(k) { lefts[k] + 0.02 }
head_r = ->(k) { lefts[k] + R1_SEG_L + 2 * RSIL_HEAD - 0.28 }
join = lambda do |k, side|
  x1 = side == :left ? [head_l.call(k), head_l.call(k + 1)].min : head_r.call(k)
  x2 = side == :left ? [head_l.call(k), head_l.call(k + 1)].max + 0.26 : head_r.call(k) + 0.26
  cell.box(:metal1, x1, rows[k] + 0.02, x2, rows[k + 1] + 0.48)
end
[[0, :left], [1, :right], [2, :left], [4, :left], [5, :right], [6, :left]].each { |k, side| join.call(k, side) }
ns_x = head_r.call(0) + 0.13
cell.box(:metal1, head_r.call(0), rows[0] + 0.02, head_r.call(0) + 0.26, L4 + LANDING[1] / 2)
cell.landing(ns_x, L4)
cell.row(L4, ns_x, xmn2.region(xmn2.ng))
cross_x = head_r.call(3) + 0.13
cross = [rows[3] + 0.25, rows[4] + 0.25]
cross.each { |y| cell.landing(cross_x, y) }
cell.box(:metal2, cross_x - 0.145, cross[0] - ROW / 2, cross_x + 0.145, cross[1] + ROW / 2)
rppd_x = head_r.call(7) + 0.26 + R1_RPPD_GAP
rppd_r = rppd_x + R1_RPPD_L + 2 * RPPD_HEAD - 0.28
cell.rppd_horizontal(RES_W, R1_RPPD_L, rppd_x, R1_RPPD_Y)
cell.box(:metal1, head_r.call(7), R1_RPPD_Y + 0.02, rppd_x + 0.28, rows[7] + 0.48)
cell.box(:metal1, rppd_r, R1_RPPD_Y + 0.02, rppd_r + 0.26, CELL_HEIGHT)
cell.clear(:nwell, R1_NWELL[0], NWELL_BOTTOM, xmrt.x - 0.80, NWELL_CUT)
cell.clear(:nwell, R1_NWELL[0], R1_NWELL[1], xmrt.x - 0.80, NWELL_TOP)

# ------------------------------------------------------------------ start-up
# MS1 pulls SU up, MS2 pulls it down once the cascode gate VC has risen, and
# MS3 pulls PG down while SU is high.
[xms1, xms2, xms3].each { |mos| cell.device(mos) }
cell.regions_to_rail(xms2, 0)
cell.regions_to_rail(xms3, 0)
cell.regions_to_rail(xms1, 0)
cell.box(:metal1, xms1.gate_x - COLUMN / 2, xms1.pad_y - 0.08, xms1.gate_x + COLUMN / 2, CELL_HEIGHT)
su_riser = xms3.gate_x - 0.45
cell.regions_to(xms2, 1, L1)
cell.gate_to(xms3, L1)
cell.row(L1, xms2.region(1), xms3.gate_x)
cell.riser(su_riser, L1, U4)
cell.regions_to(xms1, 1, U4)
cell.row(U4, su_riser, xms1.region(1))
vc_ms2 = xms2.gate_x + 0.45
cell.gate_to(xms2, L2)
cell.row(L2, xms2.gate_x, vc_ms2)
cell.riser(vc_ms2, L2, U3)
cell.regions_to(xms3, 1, L2)
cell.row(L2, xms3.region(1), pg_riser)

cell.write($out)

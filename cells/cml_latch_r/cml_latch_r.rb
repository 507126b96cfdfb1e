# ==============================================================================
# cml_latch_r.rb    layout of the CML latch with rppd loads
# ==============================================================================
# klayout -zz -r cells/cml_latch_r/cml_latch_r.rb -rd root=. -rd out=build/gds/cml_latch_r.gds

require File.join($root, "template", "latch.rb")
include Jetcml

# ------------------------------------------------------------------ sizes
TRACK_W     = 9.0      # total width
TRACK_NG    = 6
REGEN_W     = 12.0
REGEN_NG    = 8
CLOCK_W     = 28.0
CLOCK_NG    = 20
PAIR_L      = 0.13
LOAD_W      = 0.5
LOAD_L      = 3.1

# ------------------------------------------------------------------ loads
# Each load lies along x under its regeneration device, with the output head
# right under the inner drain strap, which is carried straight down to it.
LOAD_Y      = 4.35     # Sal.d from the gate combs above

latch = Latch.new("cml_latch_r",
                  track:        [TRACK_W, PAIR_L, TRACK_NG],
                  regeneration: [REGEN_W, PAIR_L, REGEN_NG],
                  clock:        [CLOCK_W, PAIR_L, CLOCK_NG])

latch.draw do |cell, side|
  anchor = side.head_x - 0.28
  left   = anchor - LOAD_L - RPPD_HEAD
  raise "the loads reach the D and D_N pins" if left < side.load_limit
  cell.rppd_horizontal(LOAD_W, LOAD_L, left, LOAD_Y, mirror_about: side.mirror)

  # output head up to the bus
  x1, x2 = side.xs(side.head_x - 0.08, side.head_x + 0.08)
  cell.box(:metal1, x1, LOAD_Y + 0.48, x2, side.bus_bottom)

  # outer head to VDD
  x1, x2 = side.xs(left, left + 0.30)
  cell.box(:metal1, x1, VDD_Y, x2, LOAD_Y + 0.48)
end

latch.write($out)

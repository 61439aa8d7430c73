# Deliberate test damage (tests/test_block.tcl), not a design: copies $input to $output with one
# n device added to the top cell, its diffusion's lower-left corner at ($x,$y) um: diff (65/20)
# 0.5 um high, a poly (66/20) gate 0.15 um wide across it with 0.13 um end caps, nsdm (93/44)
# 0.125 um around the diff; the diff reaches $sd um past the gate on its left (the source/drain
# length of poly.7, 0.25 um) and 0.3 um on its right. Of the kit's KLayout decks only sky130A.lydrc
# codes poly.7 (in its front-end group). Magic also flags the device: it has no tap within 15 um.
ly = RBA::Layout.new
ly.read($input)
top = ly.top_cell
x = $x.to_f; y = $y.to_f; sd = $sd.to_f
gx = x + sd
x1 = gx + 0.15 + 0.3
top.shapes(ly.layer(65, 20)).insert(RBA::DBox.new(x, y, x1, y + 0.5))
top.shapes(ly.layer(66, 20)).insert(RBA::DBox.new(gx, y - 0.13, gx + 0.15, y + 0.5 + 0.13))
top.shapes(ly.layer(93, 44)).insert(RBA::DBox.new(x - 0.125, y - 0.125, x1 + 0.125, y + 0.5 + 0.125))
ly.write($output)

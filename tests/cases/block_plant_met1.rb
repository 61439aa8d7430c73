# Deliberate test damage (tests/test_block.tcl), not a design: klayout -zz -r copies $input to
# $output with one met1 (68/20) bar $w um wide and 2 um long added to the top cell, its lower-left
# corner at ($x,$y) um. The test plants 0.135 um, one 5 nm grid step below the 0.14 um met1 width
# rule (m1.1), which both DRC checkers must flag, and 0.14 um, at the rule, which they must pass.
ly = RBA::Layout.new
ly.read($input)
top = ly.top_cell
li = ly.layer(68, 20)
x = $x.to_f; y = $y.to_f
top.shapes(li).insert(RBA::DBox.new(x, y, x + $w.to_f, y + 2.0))
ly.write($output)

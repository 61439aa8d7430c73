# KLayout (klayout -zz -r): copy $input to $output with one met1 (68/20) bar $w um wide (0.10 is
# below the 0.14 um met1.1 rule), 2 um long, in the top cell at ($x,$y) um. For tests/test_block.tcl.
ly = RBA::Layout.new
ly.read($input)
top = ly.top_cell
li = ly.layer(68, 20)
x = $x.to_f; y = $y.to_f
top.shapes(li).insert(RBA::DBox.new(x, y, x + $w.to_f, y + 2.0))
ly.write($output)

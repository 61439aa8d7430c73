# Deliberate test damage (tests/test_block.tcl), not a design: klayout -zz -r copies $input to
# $output with its top cell renamed to $name, so that a gate looking for the block's top cell by
# name finds none in the copy.
ly = RBA::Layout.new
ly.read($input)
top = ly.top_cell
top.name = $name
ly.write($output)

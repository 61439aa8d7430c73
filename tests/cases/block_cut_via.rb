# Deliberate test damage (tests/test_block.tcl), not a design: klayout -zz -r copies $input to
# $output without the first li1-met1 via instance (a cell named VIA_L1M1*) of the top cell, so a
# routed signal loses its contact to a cell pin; block LVS must then fail naming the nets.
ly = RBA::Layout.new
ly.read($input)
top = ly.top_cell
victim = nil
top.each_inst { |i| victim = i if victim.nil? && i.cell.name.start_with?("VIA_L1M1") }
raise "no VIA_L1M1 instance in #{top.name}" if victim.nil?
puts "cut #{victim.cell.name} at #{victim.dcplx_trans.disp}"
victim.delete
ly.write($output)

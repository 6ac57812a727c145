# lp_counter extraction

crashbackups stop
drc off

if {[catch {
  set gds $::env(COUNTER_GDS)

  # read the routed layout with the kit's cells
  puts "extract: reading $gds"
  gds read $gds
  if {[cellname list exists lp_counter] eq 0} {
    error "$gds holds no cell lp_counter"
  }
  load lp_counter
  select top cell
  set ports [port first]
  if {$ports < 0} {
    error "lp_counter has no ports"
  }

  # Flatten before extraction, so that every junction and every wire over a cell is
  # extracted in one plane and the netlist names the routed nets by their top labels.
  flatten lp_counter_flat
  load lp_counter_flat
  cellname delete lp_counter
  cellname rename lp_counter_flat lp_counter
  select top cell

  # Extract capacitance only, from the extractor's default options. Magic 8.3.629 put
  # 140 fF on a 0.8 fF flop node after `extract no all` and `extract do` of each option.
  extract no resistance
  extract do local
  extract all

  # write one flat subcircuit
  ext2spice format ngspice
  ext2spice hierarchy off
  ext2spice subcircuit top on
  ext2spice cthresh 0
  ext2spice -o lp_counter.flat.spice
} problem]} {
  puts stderr "extract: $problem"
  exit 1
}

puts "extract: wrote lp_counter.flat.spice"
quit -noprompt

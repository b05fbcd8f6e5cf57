# Connections of the routed tia_ctrl that the SDC's exceptions rely on
read_db $::env(STA_RESULTS)/6_final.odb
set block [ord::get_db_block]

proc is_buffer {inst} {
  regexp {^sg13g2_(buf|dlygate)} [[$inst getMaster] getName]
}

# park1m resets high, and the library has no flop with an asynchronous set
# other than a scan flop, so synthesis puts an inverter after a reset flop.
# A single-input cell after one flop still gives a glitch-free output.
proc is_inverter {inst} {
  regexp {^sg13g2_inv} [[$inst getMaster] getName]
}

proc is_flop {inst} {
  regexp {^sg13g2_s?df} [[$inst getMaster] getName]
}

proc pin_name {iterm} {
  set inst [$iterm getInst]
  set kind [expr {[is_flop $inst] ? "flop" : "gate"}]
  return "$kind/[[$iterm getMTerm] getName]"
}

# pins that a net reaches through buffers
proc sinks {net} {
  set found {}
  foreach iterm [$net getITerms] {
    if {![$iterm isInputSignal]} continue
    set inst [$iterm getInst]
    if {![is_buffer $inst]} {
      lappend found [pin_name $iterm]
      continue
    }
    foreach out [$inst getITerms] {
      if {[$out isOutputSignal] && [$out getNet] ne "NULL"} {
        lappend found {*}[sinks [$out getNet]]
      }
    }
  }
  return $found
}

# the pin that drives a net, through buffers and inverters
proc source {net} {
  foreach iterm [$net getITerms] {
    if {![$iterm isOutputSignal]} continue
    set inst [$iterm getInst]
    if {![is_buffer $inst] && ![is_inverter $inst]} {
      return [pin_name $iterm]
    }
    foreach in [$inst getITerms] {
      if {[$in isInputSignal] && [$in getNet] ne "NULL"} {
        return [source [$in getNet]]
      }
    }
  }
  return "none"
}

set violations 0
foreach bterm [$block getBTerms] {
  set name [$bterm getName]
  set net [$bterm getNet]
  if {[regexp {^(range_1m|bwtrim_[14]m\[\d\])$} $name]} {
    set want "flop/D"
    set got [sinks $net]
  } elseif {$name eq "rst_n"} {
    set want "flop/RESET_B flop/RESET_B"
    set got [sinks $net]
  } elseif {[$bterm getIoType] eq "OUTPUT"} {
    set want "flop/Q"
    set got [source $net]
  } else {
    continue
  }
  if {$got ne $want} {
    puts "structure: $name reaches $got, not $want"
    incr violations
  }
}
puts "ports = [llength [$block getBTerms]]"
puts "structure_violations = $violations"

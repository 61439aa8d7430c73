#!/usr/bin/env tclsh
# Stops with "nokit" unless $PDK_ROOT holds the sky130A files every flow reads.
source [file join [file dirname [info script]] common.tcl]
puts "kit: [utfa_kit]"

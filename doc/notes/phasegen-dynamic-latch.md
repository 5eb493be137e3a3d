# Phase generator flip-flops lost their state

## Design

The divide-by-four is a two-bit Johnson counter of transmission-gate master-slave flip-flops, and a transparent-low latch holds the half for the excitation.

## Failure

The first cut had dynamic latch nodes. At ff, 1.98 V, 85 C the slave node of the second bit leaked far enough in the 250 ns clock-low interval that q2 sagged from 1.98 V to 1.78 V, the first bit sampled the wrong value, and the count ran in three clock periods instead of four. Weak keepers (W = 0.42, L = 1) then fixed ff_hot but stalled the counter at ss, 1.62 V, -40 C: a minimum transmission gate could only pull the kept node to 0.47 V.

## Fix

Each latch node has a keeper of W = 0.42, L = 4, and the latch transmission gates are W = 0.84. The counter runs the right sequence at tt, ss_cold and ff_hot in bench/phasegen_timing.sp.

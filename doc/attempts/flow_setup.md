# flow_setup: attempts

The row: worst setup slack at the slow and the fast corner with a 5% derate, at least 0 ns, on the
routed logic (flow bench). Every attempt ran the logic of commit e43eabd (the serial port and the
single-port calibration table merged), 11,051 cells after synthesis. The worst path at the slow
corner is the same in all of them: in one ref_clk cycle `zaptile_cal` reads the entry's tap,
chooses the factor to square, multiplies 14 by 14 bits and adds the product into the 37-bit total
(`cal.total[35]`). The fast corner meets setup with a wide margin.

## Attempt 1: regular-threshold cells

The flow as first configured (RVT cells, CORNERS = slow fast, repair after the tree against the
built tree). Worst setup slack -2756 ps after the post-tree repair and -3026 ps after the global
route's repair, with global-route parasitics (run `build/runs/flow1`, stopped in detailed route).

## Attempt 2: regular cells with super-low-threshold cells for the repair

ASAP7_USE_VT = RVT SLVT, so that synthesis and every repair may use either. Synthesis took 1,438
super-low-threshold cells and the post-tree repair swapped 1,022 more. Worst setup slack -617 ps
after the post-tree repair, whose setup part alone took 414 CPU s (run to the tree only).

## Attempt 3: super-low-threshold cells throughout, with the last gasp

ASAP7_USE_VT = SLVT. Worst setup slack -52.5 ps after the post-tree repair without the last gasp
and -47.1 ps with it, then -208 ps after the global route's repair, whose parasitics are larger
than the placement's estimates. Routed and extracted, the run without the last gasp after the tree
gives -19.8 ps at the slow corner and 715 ps at the fast one, with hold met (17.1 ps at fast) and
no violation. With the last gasp after the tree as well, the flow bench gives -18.1 ps at slow and
714.9 ps at fast (run `build/runs/flow3`, commit fcb5267). This is the best figure.

## Analysis

The path is about 6.7 ns of logic at the slow Liberty corner (SS, 0.63 V, 100 C) with regular
cells, and repair can only size and swap cells along it: even the fastest cells leave it about
20 ps long once routed. It is single-cycle by design (each state of the trim accumulates one
product a cycle), so no multicycle exception is true for it. A register on the product, or on the
multiplier's inputs, with the accumulate one cycle later, splits it into two paths of about half
the length, which regular cells meet. That change is in `zaptile_cal`.

## Outcome

The row is met since the logic's second size attempt replaced the one-cycle multiplier with a
shift-add unit (`doc/attempts/logic_cells.md`, attempt 3): with super-low-threshold cells the
worst setup slack is 486.9 ps at the slow corner (CI run on commit 6cb4821), while regular
threshold cells still miss by 452 ps at `cal.multiplicand` after the global route's repair (a run
stopped in detailed route).

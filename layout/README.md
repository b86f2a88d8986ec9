# Layout (Magic Tcl) — library, cells, checks

Everything generated goes to `build/` (`build/layout`, `build/drc`, `build/lvs`, `build/fault`).
Targets: `layout/Makefile.inc` (`include` it from the top Makefile): `layout`, `drc`, `lvs`,
`layout-check` (all three), `layout-<cell>`, `drc-<cell>`, `lvs-<cell>`, `layout-faults`,
`layout-test`, `layout-clean`. Cells are independent: `make -j$(nproc) layout-check` (CI: `-j2`).

By hand (from the repository root):

    RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    magic -dnull -noconsole -rcfile $RC layout/cells/bias_vi.tcl </dev/null     # .mag .gds .info
    CELL=bias_vi magic -dnull -noconsole -rcfile $RC verify/drc_magic.tcl </dev/null
    verify/drc_klayout.sh bias_vi
    CELL=bias_vi magic -dnull -noconsole -rcfile $RC verify/extract.tcl </dev/null
    verify/lvs.sh bias_vi
    verify/faults.sh bias_vi        # the checks must catch a planted DRC and LVS fault

Each check prints one line `DRC-MAGIC|DRC-KLAYOUT|LVS <cell> PASS|FAIL ...` and exits 1 on FAIL.

## Rules the scripts follow

* One cell per file: `layout/cells/<cell>.tcl` builds cell `<cell>` (plus its generated
  device cells `<cell>__sky130_fd_pr__...` and its ring `guard_<cell>`).
* No size is typed: every W, L, nf comes from the schematic's device line
  (`netlist/schematic/<cell>.spice`), its `{expressions}` evaluated with
  `netlist/schematic/params.spice`. A script names devices and arranges them; the
  library reads the sizes. `layout::finish` fails if a schematic device is missing or
  laid out twice.
* Single devices come from the kit's generators (`magic::gencell_makecell`), read where
  they lie; the kit's `*_check` is run first and an error is raised if it would change
  a requested size. Arrays, placement, routing, rings and pins are ours.

## Library (`layout/lib/`, `source layout/lib/all.tcl`)

| file | what |
|---|---|
| `common.tcl` | pure Tcl: `layout::params`, `layout::evalexpr`, `layout::subckt cell` (ports, devices with nets/model/w/l/nf/m), `layout::device`, `layout::net_terms`, `layout::grid` |
| `geom.tcl` | microns in, 5 nm grid: `rect`, `hwire`, `vwire`, `mcon`, `via1`, `via1h`, `via2`, `via3` (kit via procs), `textlabel`, `pin` (paint + label + `port make`), `mag_rects` (read a .mag) |
| `devices.tcl` | tiles: `mos_tile sub pattern ?-gates up\|down?`, `res_tile sub devs ?-ends top\|bottom?`, `cap_tile sub dev ?-overlay 1?`, `orient_tile tile 90\|v` (turned or mirrored copy), `place tile x y`, `finger_nets`, `res_chain` |
| `stack.tcl` | the source arrays: `stack_tile sub lower upper` (one finger of each, a tap strip between, no ring), `cc_positions` (pure Tcl: common-centroid grid), `stack_array` |
| `bridge.tcl` | the rivals' shared floorplan: `bridge_layout cell sub ?opts?`, `bridge_cell cell`, `region`, `outer_nets`, `subcell_tile`, `pack_rows` |
| `guard.tcl` | `guard_ring name p\|n x1 y1 x2 y2 ?bw?`: closed HV tap + licon + li + mcon + met1 ring, its own cell `guard_<name>` |
| `router.tcl` | `rows_build rows ?opts?`: places rows of tiles, routes every net, makes pins, draws the ring |
| `flow.tcl` | `begin cell`, `finish sub built` |

### Tiles

A tile is one generated device cell and a list of terminals `{net x y dir layer}`.

* `mos_tile $sub {XOIA XOIB XOIB XOIA}` — one multi-finger HV MOS; finger k carries the
  named schematic device (common centroid, interdigitated, or a series stack such as
  `{XNA1 XNB1 XNI1}`). Finger width = device W / its finger count; all fingers must have
  the same W/finger, L, model and bulk. `finger_nets` turns each finger's drain/source
  round so that shared diffusions carry one net (error if impossible). Gate contacts on
  one side (`-gates up`: top), S/D contacts and the body (the generated ring's left side,
  mcon+met1) on the other. netgen merges parallel fingers, so `{XOIA XOIB XOIB XOIA}`
  with W=10 each is four 5 um fingers that match two 10 um devices.
* `res_tile $sub {XR1 XR2 XR3 XR4}` — `res_xhigh_po_<w>` strips, one per resistor, in
  series order (`res_chain`), joined by met1 at alternate ends; the chain's ends face
  `-ends`. HV guard ring (`hv_guard 1`).
* `cap_tile $sub XOCC` — `cap_mim_m3_1`; top plate to met2 through met4 + via3 + via2
  1.5 um clear of the bottom plate (capm.2b_a), bottom plate through via2 on its contact
  strip. `-overlay 1`: the tile's box is only its pad strip, so the plates lie over the
  row below (MiM over devices: the router uses met1/met2 only).
* `stack_tile $sub XMNN6B XMNN6A` — one finger of the lower (long) source device under
  one finger of the upper (short) one, generated without rings; a substrate tap strip
  between them (every diffusion within ~1.5 um of it: LU.2), tied on li to the lower
  source when that is the bulk, else brought out on a terminal of its own; the shared node
  joined on met1 inside the tile and brought up on one stub (the fingers of one device are
  in parallel). One cell per geometry, shared by every unit.
* `orient_tile $t 90` lays a tile on its side (resistor strips), `orient_tile $t v`
  mirrors it upside down (adimpa_logic with its inputs on top).

### The rivals' floorplan (`bridge_layout`)

All three rivals share one floorplan (header of `bridge.tcl`): the stacked source array
(9 x 9 common centroid about the reference pair, a dummy pair at each row end); above it
the bias region (own ring) beside the switch region (NMOS switches, B's cascodes and gate
switches, adimpa_logic upside down on top); then the PMOS region (PP sources round XMPD,
PMOS switches (at the rail for A and C, at the output end for B, whose
cascodes share the row), PN sources round XMPC); the MiM caps lie over the PMOS
region. Everything sits in `<cell>__bridge` with its ring; its pins are on the right edge.
Areas: `make area` (the layout's bounding boxes against the spec row).

### Routing model (`rows_build`)

Rows bottom to top; channels below, between and above rows. Terminals go by met2
*stubs* (vertical) to met1 *tracks* (horizontal) in the channel on their side; nets in
several channels get a met2 *riser* in a free gap between tiles (clear of tiles, stubs,
other risers), else left of the tiles. Tracks are packed left-edge (nets with disjoint
spans share a track); an up-stub and a down-stub of different nets that would overlap
force an order of their tracks (a cycle is an error: move tiles). Pins are met2 at the
cell edge: `right` (from the track) or `top`/`bottom` (the riser carried on). The
`-ring_net` (VSS) tracks run onto the ring's met1. `-columns 1` aligns the k-th tile of
every row on one centre line (used by `adimpa_logic` so PMOS and NMOS fingers face each
other across the gate channel). `-ring 0` builds a region without a ring (its tiles
carry theirs; the ring net is routed like any other); `-min_width` leaves room beside
short rows for risers. Below a pitch of 0.5 um two ordered stubs keep a free track between
their tracks (via1 pads). Options and defaults are listed at the top of `router.tcl`. Single-terminal non-port nets (a diffusion shared inside a tile) are not
routed. Routing layers: met1/met2 only (met3/met4 are free above, apart from the MiM).

## Verification (`verify/`)

| script | does |
|---|---|
| `drc_magic.tcl` | `drc style drc(full)`, `drc check`, `drc catchup`, count + messages → `build/drc/<cell>.magic.txt` |
| `drc_klayout.sh` | kit deck `sky130A_mr.drc` with feol, beol, offgrid → `build/drc/<cell>.klayout.lyrdb`, counts `<item>` |
| `extract.tcl` | `extract all` into `build/lvs/<cell>.ext.d/`, `ext2spice lvs` → `build/lvs/<cell>.spice` |
| `lvs_ref.tcl` | schematic side: `.include params.spice` + the cell's subckt → `build/lvs/<cell>.ref.spice` |
| `lvs.sh` | netgen with the kit setup; PASS only with "Circuits match uniquely." and no "Property errors were found" |
| `faults.sh` | planted faults: a met1 shape moved to 0.07 um of its neighbour (`fault_move.tcl`) must fail both DRCs; the cell rebuilt with one NMOS W +20 % (`LAYOUT_PARAMS`) must fail LVS on a property error |
| `mag2gds.tcl` | GDS of a .mag (for the fault copy) |
| `layout_lib.test` | tcltest of the pure-Tcl library parts |

`lvs_ref.tcl` makes one documented rewrite: a generic `sky130_fd_pr__res_xhigh_po W=1.41
L=..` line becomes `sky130_fd_pr__res_xhigh_po_1p41 L=..`. The kit defines the `_1p41`
subckt as exactly the generic model with w=1.41, and Magic extracts every drawn xhigh_po
strip under the fixed-width name; any other W is left alone (and fails). Writing the
fixed-width name in the schematic netlists makes this rewrite a no-op.

Environment overrides (fault tests, what-ifs): `LAYOUT_PARAMS` (params file),
`LAYOUT_OUTDIR` (output folder of a cell script), `LAYDIR`/`LAYPATH`/`OUTDIR` (checks).

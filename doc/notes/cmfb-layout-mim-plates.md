# cmfb layout: the MIM array's plates shorted twice

**Seen:** `signoff run signoff/cmfb.toml`, LVS of the first drawn cmfb: "in the layout, port vdd
lacks 1 cap_mim_m3_1 bottom plate"; the extracted Cc units had both terminals on vdd (and RZ's top
end with them). After the first fix, `signoff extract signoff/cmfb.toml` still found Cc's top plate
on vdd.

**Cause:** two. (1) To join the four units' bottom plates the script painted met3 over the whole
array; met3 painted over a unit's capacitor layer (mimcap, on the met3 plane) turns the capacitor
into plain metal under the top-plate contact, so each unit's top plate was joined to its bottom
plate. The vdd straps from the n-tap ring also ran 0.5 um into the plate, over the capacitor's edge.
(2) The generator brings each column's top plates out on a met4 strap at the column's centre and
its bottom plates on a met4 strap at the column's right side, and both kinds of strap reach the
array's top and bottom edges; a met4 bar along the bottom edge joined them.

**Fix:** met3 only in the 0.6 um gaps between the units (the script checks that no capacitor lies
there) and straps that end at the plate's edge; the two top-plate straps run on 1.6 um below the
array and are joined there by the met4 bar, 1.6 um clear of the bottom-plate straps' ends.
LVS matched: four 22.5 x 22.5 um units, top plates hgz, bottom plates vdd.

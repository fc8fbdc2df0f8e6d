# Ring corners, the last trim switch's well and the outermost cs stripe

Three checks failed while the core ring, the shared trim row and the new cs bands were drawn
(layout of commit ec27de4). Each is fixed in `layout/mixer.py`.

- **pSD.b at the ring's corners.** The ring is four ptap1 bars with gaps at the corners, so that
  their contacts do not collide. The pSD of each bar ends 0.03 um past its active area, which left
  0.24 um of pSD space against the 0.31 um rule. The corners are now filled with pSD, and the
  bars' Metal1 is joined across them.
- **NBL.a beside the bit-4 trim switch.** The kit's DRC reported an nBuLay narrower than 1 um at
  the well tap of the last switch on each side, where the drawn NWell ended 0.06 um past the tap's
  own nBuLay. With the NWell carried 1 um past the last tap, as under the old arrays, the rule
  passes. We have not traced which derived layer the deck measures there.
- **LVS, the outermost switch units.** The cs band first ended at the strap, short of the outermost
  unit's middle stripe, which left that unit's source on a net of its own. The band now
  runs to 6.75 um from the axis, past the last stripe.

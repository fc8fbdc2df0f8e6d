# Trim search without the other blocks

The first run of the worst bench stopped at its first deck with "unknown subckt: bias". A command
bench gets in $SIGNOFF_NETLIST only the blocks named in its `cell` key, and the bench had named
the mixer alone, while its decks instantiate the whole front-end from cells/sapiq.sp.

The bench now lists every block in `cell`, so the netlist carries all of them, and the draw code
still finds the mixer's devices there by their nets.

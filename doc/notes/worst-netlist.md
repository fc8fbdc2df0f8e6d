# Trim search without the other blocks

The worst bench lists every block in its `cell` key (signoff/sapiq.toml), so the netlist in
$SIGNOFF_NETLIST carries all of them, and the draw code finds the mixer's devices there by their
nets. Its decks instantiate the whole front-end from cells/sapiq.sp.

A command bench gets in $SIGNOFF_NETLIST only the blocks named in its `cell` key. When the bench
named the mixer alone, its first run stopped at its first deck with "unknown subckt: bias".

Idle current over 200 uA
========================

Seen
  ``iq`` at tt gave 212.9 uA in the first cut.

Cause
  The sink at X ran at 110 uA rather than 100 uA, because of channel-length
  modulation at the Vds that X sets. d1 took 36 uA at K = 3, the amplifier
  and bias 48 uA, and b1s 6 uA into its shunt.

Fix
  Attempts, each run with ``signoff sim signoff/gelroot.toml iq --corner tt``
  on the schematic:

  ========================================  ========  ================================
  change                                    iq, uA    kept
  ========================================  ========  ================================
  first cut                                 212.9
  sink of nine units (100 uA)               195.8     no, the undershoot rose to 429 mV
  K = 4 and M = 9 (K M unchanged)           203.1     yes
  amplifier tail 12 uA, folding 10 uA       198.6     yes
  ========================================  ========  ================================

  The row was met at 198.6 uA with 1.4 uA to spare. The loop-1 change took
  the sink to nine units and added the rhigh floor on b1 and about 5 uA of
  gate leakage in the thin-oxide capacitor on VOUT. ``iq`` now gives
  191.5 uA at tt (schematic).

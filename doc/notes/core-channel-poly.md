# Core drawn without gate poly over the channel

## Failure

The first LVS of the drawn core stopped with "the ports VSS and S are shorted" and "the ports RFP and RFN are shorted" (`signoff run signoff/okavi_core.toml --only drc,lvs`).

## Cause

The finger function drew the poly heads and end caps of each gate but not the poly across the diffusion, so every island was one continuous n-diffusion from source to drain. In the tail halves that joined S to the grounded source strips, and in the quad it joined RFP to RFN through the drains.

## Fix

The finger function now draws each gate's poly over the full width of its island. The next run passed lvs with 51 devices matched.

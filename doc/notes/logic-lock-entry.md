# Loop parked at the rail after lock entry in the model

## Seen

In the logic bench with the band and the ILFD code written (tt, band 7, code 5, 150 MHz), vctrl fell from the preset of 0.85 V below -80 V within 10 us of lock entry, with DN high for about half of every cycle. Lock timed out after 20 us and the cold start repeated.

## Cause

The model's /8 gave its first rising edge two ILFD cycles after div_rst was released. The release follows a reference edge, so the first feedback edge came about 5 ns ahead of the next reference edge. That DN pulse put about 1.3 pC on C2 and pulled the VCO so far that the ILFD lost lock. The free-running ILFD then ran faster than the reference divided down, so DN won every cycle. The pump had no compliance in the model, so vctrl was not even held at a rail.

## Fix

The model's divider output is high in reset and gives its first rising edge seven ILFD cycles after release. Seven cycles fall about 0.8 ns short of one reference period, and the divider delay and the logic's output delay (about 0.76 ns and 1 ns) then put the first feedback edge about 1 ns after the next reference edge. The pump stops each current within 0.15 V of its rail. The case then locked 0.89 us after the pump was enabled. The transistor dividers must give the same alignment. A first feedback edge half a reference period from the next reference edge would repeat this failure on silicon, so the edge after release belongs on the TSPC's checks.

## Run

A scratch deck written by benches/logic.tcl for case c1_at_0v, with the host compiled with BAND_OVERRIDE=7 and ILFD_OVERRIDE=5, 12 us of transient with vctrl, cap, fb, up and dn written out.

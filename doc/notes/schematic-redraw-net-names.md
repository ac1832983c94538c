# Redrawn leaf renamed the ILFD bank nodes

## Seen

While the ilfd leaf was redrawn with wires, netgen still reported a unique match against the netlist of the previous sheet, but the sorted device lines of the two netlists differed: the six bank nodes x0 to x2 and y0 to y2 had become 21000, 21001, 27500 and the like.

## Cause

The labels that name the bank nodes had been typed from a block copied once per bit, and the copy put the bit's x position where the net name belonged. netgen matches circuits by their connections and not by their internal net names, so the renamed nets passed. The benches are not as forgiving, because they read internal nodes of the leaves by name (the ILFD's off nodes x0 to y2 and its gate node g, the VCO's bp0 to bn3 in bench vco_bank, the pump's vdum and vbp).

## Fix

The labels carry the node names again. Every redrawn leaf is now checked twice against the netlist of the sheet it replaces: netgen must report a unique match with no property error, and the device lines of both netlists, sorted, must be identical, which holds only when every device keeps its name, model, parameters and nets. Each internal net that a bench or a test probes by name keeps one label on its wire.

## Rendering the sheets

xschem's SVG export of the larger sheets (cml_div2, ilfd, vco, cp) stopped ImageMagick's own SVG renderer with "vector graphics nested too deeply". The export draws every element through a CSS class, and the renderer nests a graphic context for each one. Copying each class's style into the elements' own style attributes before the conversion renders every sheet.

# wq_core layout: the first drawing's DRC errors, and the PCells' habits

**Seen.** The first `make layout` gave an LVS match at once and 51 DRC errors in the kit's
KLayout deck (`signoff run signoff/wq_core.toml --only drc,lvs`, 2026-12-23):
- Cnt.g (8): the gate contacts of the dummies in the Gm and Gmc rows were off their poly.
- M2.d, M3.d, M4.d (43): via landing pads of Metal2 to Metal4 under the least area.

Mended, the next run gave 60 errors of M2.b (space or notch) in the trim switches.

**Causes.**
- A dummy's gate contact was put halfway between its first source column and the next column,
  which lies on the poly for L = 0.5u but half off it for L = 0.13u (poly 0.13 um wide).
- Every via had 0.29 um square pads (0.05 um of metal round a 0.19 um via): 0.084 um2, under the
  0.144 um2 that Metal2 to Metal5 need wherever a pad stands alone in a via stack.
- With 0.38 um pads on 0.25 um lines, two vias 0.54 um apart on one line (the slice gate line g
  between the clamp's drain and the pass device's source) leave a 0.16 um notch between their pads.

**Fixes.** The dummy's contact sits at the middle of its poly bar; pads on Metal2 to Metal5 are
0.38 um square (0.144 um2); lines that carry several vias are as wide as the pads (0.38 um), and
the nb_gm line moved up 75 nm to keep 0.21 um from them. Then: DRC clean, LVS "64 devices and
17 ports match".

**The PCells' habits** (IHP SG13_dev, KLayout 0.30.8), found by reading their output:
- nmos and pmos draw each finger's poly separately, with no poly joining the fingers and no gate
  contact: the script draws the poly bar, the contact and the Metal1 above the active.
- Source and drain columns are Metal1 exactly one contact wide (0.16 um): a Via1 needs its own
  0.21 um Metal1 patch on the column.
- Each PCell writes texts (the device name on layer TEXT, `sub!` on a ptap1, `well` on an ntap1);
  the script drops them, so that no net gets a name from a device.
- ptap1 and ntap1 take w as the x size and l as the y size; ntap1 is drawn 1 um tall (NBL.a).

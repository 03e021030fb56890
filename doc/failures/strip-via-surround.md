# Via1 on source and drain strips failed its surround at some places

Found by Magic's DRC in `signoff run signoff/amplifier.toml` on 2026-12-23, on the layout alone. Via1 on the generators' 0.23 um metal1 strips was painted 0.26 um wide, as on the boost cell. On the amplifier's input pair, 16 corners failed Magic's rule that metal1 must overlap via1 by 0.03 um in one direction (via.5a - via.4a), only on two 3.8 um long vias, while vias of other lengths on the same strips passed.

Cause: Magic places the via1 cuts on a fixed grid, so the last cut of a long via can land within 0.03 um of the via's end, and beyond that end only the 0.23 um strip continues, narrower than the via. Whether a via fails depends on where it sits.

Fix: metal1 is widened to 0.32 um under every via on a strip or a ring side, so the overlap holds across the strip wherever the cuts fall. Stacked via1 and via2 drawn as bare 0.6 um squares failed the same way on metal2 (met2.5 in both decks), and now sit on 0.9 um metal pads.

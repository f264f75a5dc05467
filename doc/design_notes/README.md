# Design notes

One note per design failure met, with its cause and fix. Benches named by their signoff name (rw, standby and so on) are in `benches/` and run with `signoff sim signoff/enkfivetsram.toml BENCH`. Decks named otherwise (for example `column_tt.sp`, `delaylines_tb`, the row prototype) were scratch runs made while a block was designed. They are not committed, and their figures are from the schematic at the time of the note.

# Cases the main job runs beside the full form

Written by `tclsh flow/characterize.tcl -from short.tsv -cases` at commit 57b28fe, 2026-12-18; the
figures of the bench's own method (new) are those of short.tsv (short form, commit 781cad1). Each case is a bench's equivalence case
marked for the main job (`where main` in its `equiv_cases`): a study of a reported figure, not a
cheaper method of the test command's (those run in every test, step 9).

| result | case |
|---|---|
| PASS | equivalence top_step_epb_ref: top bench: the energy by block at the bench's step (2 ns) against half of it (phase 2 at 1 ns): RD_EPB_REF: RD_EPB_REF tt/27/1.20/res_typ old -0.0182458 pJ/bit, new -0.0187096 pJ/bit (tolerance 0.0015 pJ/bit) |
| PASS | equivalence top_step_epb_bias: top bench: the energy by block at the bench's step (2 ns) against half of it (phase 2 at 1 ns): RD_EPB_BIAS: RD_EPB_BIAS tt/27/1.20/res_typ old 0.501217 pJ/bit, new 0.501209 pJ/bit (tolerance 5e-05 pJ/bit) |
| PASS | equivalence top_step_epb_fs: top bench: the energy by block at the bench's step (2 ns) against half of it (phase 2 at 1 ns): RD_EPB_FS: RD_EPB_FS tt/27/1.20/res_typ old 4.06338 pJ/bit, new 4.06199 pJ/bit (tolerance 0.01 pJ/bit) |
| PASS | equivalence top_step_epb_latch: top bench: the energy by block at the bench's step (2 ns) against half of it (phase 2 at 1 ns): RD_EPB_LATCH: RD_EPB_LATCH tt/27/1.20/res_typ old 0.00995234 pJ/bit, new 0.00994877 pJ/bit (tolerance 0.0001 pJ/bit) |
| PASS | equivalence top_step_epb_buf: top bench: the energy by block at the bench's step (2 ns) against half of it (phase 2 at 1 ns): RD_EPB_BUF: RD_EPB_BUF tt/27/1.20/res_typ old 0.15949 pJ/bit, new 0.158158 pJ/bit (tolerance 0.006 pJ/bit) |
| PASS | equivalence top_step_epb_drv: top bench: the energy by block at the bench's step (2 ns) against half of it (phase 2 at 1 ns): RD_EPB_DRV: RD_EPB_DRV tt/27/1.20/res_typ old 0.193517 pJ/bit, new 0.19366 pJ/bit (tolerance 0.006 pJ/bit) |

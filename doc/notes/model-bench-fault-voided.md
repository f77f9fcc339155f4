# Model bench voided under the SAE fault

The first model bench stopped with an error whenever the short transistor
read or the model read made no decision of a kind it compares, for example
no Q edge that came through a sense decision. Under the planted fault that
takes the SAE gate from WLOFF, SAE rises before the read wordline at ff_hot,
every read of 1 fails, and the bench exited non-zero. signoff voids such a
run, and a voided run does not count as a caught fault, although the
characterisation had already measured SAE 0.21 ns ahead of the wordline's
fall (model bench on a patched copy, ff_hot, 24 December 2026).

Fix: the bench still exits non-zero when a simulation fails or a log holds
an error, but a comparison with no read behind it is left out and named on
stderr, so its own row fails while the others are judged. With the fault,
model_wordline_before_sae reads -0.21 ns and model_march 255 errors, and the
faults check counts the fault as caught (CI run of commit 0d43274).

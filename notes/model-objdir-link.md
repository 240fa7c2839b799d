# Model build: link failure from a half-built object folder

Symptom: `make -f model/model.mk` stopped at the link, `undefined reference to Vtb_rx::Vtb_rx(...)`,
after an earlier build of the same folder had been interrupted (design-time build, 2026-12-20).
Cause: Verilator reuses `build/model/obj` and its archive `Vtb_rx__ALL.a`; an archive left incomplete
by the interrupted build was taken as up to date.
Fix: model/model.mk empties `build/model/obj` before every build (a build is whole anyway: about 60 s).

# Flow over its CPU budget

The first complete run of the logic flow took 34 CPU-minutes against a budget of 15 for the flow and its timing. Three causes added up.

Timing repair worked on every one of the 130 endpoints that the filter path leaves failing at the slow corner, and gained a few picoseconds a pass. The repair after global routing was still working after 9 minutes on two threads. The configuration now sets `TNS_END_PERCENT = 5` and `SKIP_LAST_GASP = 1`, so repair works on the worst path and the worst 5 % of failing endpoints, and hold repair is unchanged. The worst slack after clock tree synthesis moved from -6.2 ns to -6.3 ns.

Pin access ran three times (before global routing, in detailed routing, and again after the antenna diodes), at 4 to 5 CPU-minutes each with the router's default of three access points a pin. With one access point a pin it takes under a minute, and detailed routing still ends with no violation. Global routing calls `pin_access` without arguments, so `flow/pin_access.tcl` wraps the command.

Two threads cost about a third more CPU time than one for the same result. The flow now runs on one thread, and a utilization of 30 % in place of 40 % cut the router's first-pass violations from 2,927 to 2,369. The bench under sign-off then took 12.2 CPU-minutes for the flow and 0.2 for its timing.

Logic bench starting without reset
==================================

The first run of the logic bench failed 12 checks, all before its first search. Code, trim,
strobe and done were unknown while reset was low.

Cause
  ``rst_n`` was set low by its declaration. An initializer raises no event, so the register's
  ``negedge rst_n`` never fired. The state left its unknown value only through the case default
  at the first rising clock edge.

Fix
  Both logic benches declare ``rst_n`` without a value and drive it low from their initial block
  at time 0, where the change from unknown to low is a falling edge.

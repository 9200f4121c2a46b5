# PRBS checker kept its lock through idle

The checkers run only while `checking` is high, in data, and nothing cleared `locked` when the sequence left data. Through idle the checker's own sequence stood still while the data moved on, so after a wake it predicted every word wrong. In `checker_relocks_after_wake_from_data` on the old RTL (2026-12-21) the checker showed lock all through idle and counted 258 errors in the 64 word clocks after wake, before it dropped the lock.

## Fix

`prbs_checker` has an `unlock` input, driven outside data, that clears the lock, the good-word count and the bad-word count. After a wake the checker acquires from the received bits and counts nothing until two clean words. In the same case on the new RTL it relocked 85 word clocks after `idle_request` fell and counted no error in the next 64.

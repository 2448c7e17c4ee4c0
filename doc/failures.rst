Design failures
===============

Each entry names what failed, its cause and the fix. Attempts at a row that stays unmet are listed
with the change made and the figure it gave.


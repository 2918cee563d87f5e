# Design failures

Each entry: the date, the block, what failed (with its figure), why, and what changed. Kept short; git holds the rest.


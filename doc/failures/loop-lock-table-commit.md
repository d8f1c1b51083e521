# Lock transient table named a later commit

The loop bench's first lock transient table at typical named commit da6d537, while the run had started on a6803b6. The bench read the commit when it wrote the table, after the settling run, and a commit had been made in the worktree in the ten minutes between. The bench now reads the commit when it starts, and the plot of the lock transient is drawn from a run whose table names the commit it ran on.

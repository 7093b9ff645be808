"""The sizing loop: candidate evaluation in worker folders, the candidate log and the rerun check."""

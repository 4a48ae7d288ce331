# ============================================================================
# logic_misses.toml
# Logic bench checks that are known to miss
# ============================================================================
# Each [[miss]] names a case, the key of one of its checks and the reason.
# A failed check listed here is printed as a listed miss and kept out of
# failures. A listed miss that does not occur is printed too.

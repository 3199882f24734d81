"""Mismatch of the LNA: each device's sigma from the kit's own terms, and its share of the spread."""

# Device groups of the block, by instance base name. Every instance belongs to exactly one.
GROUPS = {
    "constant-gm loop": ("MBN", "MBK", "MBP", "MBM", "RBIAS"),
    "gate bias": ("MPV", "MVB", "RVB"),
    "tail mirror": ("MPT", "MTR", "RTR", "CDT", "MTP", "MTN", "RDP", "RDN"),
    "core": ("M1P", "M1N", "M2P", "M2N", "RLP", "RLN", "RBP", "RBN", "CCP", "CCN"),
    "start-up, OTA sink and enable": ("MSU", "MSD", "MSI", "MOTA", "MH", "MIP", "MIN"),
}
GROUP_OF = {name: group for group, names in GROUPS.items() for name in names}

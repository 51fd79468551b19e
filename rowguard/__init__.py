"""rowguard: physical-view checks for standard-cell libraries."""

# Design

A readme with no release record.

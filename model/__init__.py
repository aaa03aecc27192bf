# Phase-domain model and loop measurements

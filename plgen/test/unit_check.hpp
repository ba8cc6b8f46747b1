// The unit tests' one assertion: CHECK(condition) prints the failing line and counts it;
// a test's main() returns non-zero when failures > 0.
#pragma once
#include <iostream>

static int failures = 0;
#define CHECK(c)                                                              \
  do {                                                                        \
    if (!(c)) {                                                               \
      std::cerr << __FILE__ << ":" << __LINE__ << ": CHECK failed: " #c "\n"; \
      ++failures;                                                             \
    }                                                                         \
  } while (0)

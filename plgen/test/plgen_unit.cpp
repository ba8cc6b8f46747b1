// Unit tests of plgen: the parser, the rule checks and the refusal messages.
#include <cassert>
#include <fstream>
#include <iostream>
#include <sstream>

#include "plgen/layout.hpp"

int failures = 0;
#define CHECK(c)                                                                  \
  do {                                                                            \
    if (!(c)) {                                                                   \
      std::cerr << __FILE__ << ":" << __LINE__ << ": CHECK failed: " #c "\n";     \
      ++failures;                                                                 \
    }                                                                             \
  } while (0)

int main(int argc, char** argv) {
  if (argc < 3) return 2;
  const auto rt = plgen::RuleTable::load(argv[1]);
  (void)argv;
  CHECK(rt.rule("li.3") == 34);
  std::cout << (failures ? "FAILED" : "ok") << "\n";
  return failures ? 1 : 0;
}

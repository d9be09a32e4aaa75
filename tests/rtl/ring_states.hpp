#pragma once

#include <vector>

// RING STATES
// Word for each e, bit i = node i, with one node changing per step
// (Table 3.4 of Portable design of ADPLL for TV applications).
inline std::vector<unsigned> ring_states() {
  std::vector<unsigned> words(18);
  unsigned word = 0x155;  // 101010101, e = 0
  words[0] = word;
  for (int k = 1; k < 18; ++k) {
    word ^= 1u << ((k - 1) % 9);
    words[(18 - k) % 18] = word;
  }
  return words;
}

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <elf.h>

#include <algorithm>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "kit.h"
#include "osdi/device.h"
#include "scratch.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using refin::osdi::Module;

namespace {

// The kit's model file copied into the scratch folder, cut to size bytes when size is given.
std::string osdi_copy(const ScratchFolder& scratch, const std::string& name, std::uintmax_t size = 0) {
  fs::path copy = scratch.root / name;
  fs::copy_file(kit_osdi(), copy);
  if (size) fs::resize_file(copy, size);
  return copy.string();
}

std::string load_error(const std::string& path) {
  return error_of([&] { Module::load(path, "bsimcmg_va"); });
}

// The headers of a copy, read and written in place, to find the kit file's layout and to plant faults in it.
struct ElfFile {
  std::string path;
  Elf64_Ehdr header{};
  std::vector<Elf64_Shdr> sections;
  std::vector<Elf64_Phdr> segments;

  explicit ElfFile(const std::string& file) : path(file) {
    std::ifstream in(path, std::ios::binary);
    in.read(reinterpret_cast<char*>(&header), sizeof header);
    sections.resize(header.e_shnum);
    in.seekg(static_cast<std::streamoff>(header.e_shoff));
    in.read(reinterpret_cast<char*>(sections.data()),
            static_cast<std::streamsize>(sections.size() * sizeof(Elf64_Shdr)));
    segments.resize(header.e_phnum);
    in.seekg(static_cast<std::streamoff>(header.e_phoff));
    in.read(reinterpret_cast<char*>(segments.data()),
            static_cast<std::streamsize>(segments.size() * sizeof(Elf64_Phdr)));
    REQUIRE(in);
  }

  // the section whose file data ends last, other than the section name table when skip_names is set
  std::size_t last_data_section(bool skip_names) const {
    std::size_t last = 0;
    std::uint64_t end = 0;
    for (std::size_t i = 1; i < sections.size(); ++i) {
      if (sections[i].sh_type == SHT_NOBITS || (skip_names && i == header.e_shstrndx)) continue;
      if (sections[i].sh_offset + sections[i].sh_size > end) {
        end = sections[i].sh_offset + sections[i].sh_size;
        last = i;
      }
    }
    return last;
  }
  std::uint64_t end_of(std::size_t section) const { return sections[section].sh_offset + sections[section].sh_size; }

  void write_back() const {
    std::fstream out(path, std::ios::binary | std::ios::in | std::ios::out);
    out.seekp(static_cast<std::streamoff>(header.e_shoff));
    out.write(reinterpret_cast<const char*>(sections.data()),
              static_cast<std::streamsize>(sections.size() * sizeof(Elf64_Shdr)));
    out.seekp(static_cast<std::streamoff>(header.e_phoff));
    out.write(reinterpret_cast<const char*>(segments.data()),
              static_cast<std::streamsize>(segments.size() * sizeof(Elf64_Phdr)));
    REQUIRE(out);
  }
};

}  // namespace

// CUT SHORT
TEST_CASE("an OSDI file cut to half its size is refused with its path and the cause", "[osdi]") {
  ScratchFolder scratch("osdi_half");
  std::string path = osdi_copy(scratch, "bsimcmg.osdi", fs::file_size(kit_osdi()) / 2);
  std::string message = load_error(path);
  CHECK_THAT(message, ContainsSubstring(path));
  CHECK_THAT(message, ContainsSubstring("past the end of the file"));
  CHECK_THAT(message, ContainsSubstring("cut short"));
}

TEST_CASE("an OSDI file cut one byte before the end of its last section's data is refused", "[osdi]") {
  ScratchFolder scratch("osdi_last_byte");
  ElfFile kit(kit_osdi());
  std::uint64_t end = kit.end_of(kit.last_data_section(false));
  REQUIRE(end <= fs::file_size(kit_osdi()));
  std::string path = osdi_copy(scratch, "bsimcmg.osdi", end - 1);
  std::string message = load_error(path);
  CHECK_THAT(message, ContainsSubstring(path));
  CHECK_THAT(message, ContainsSubstring("past the end of the file at " + std::to_string(end - 1) + " bytes"));
  CHECK_THAT(message, ContainsSubstring("cut short"));
}

TEST_CASE("an OSDI section whose data runs one byte past the end of the file is refused", "[osdi]") {
  // The kit's linker writes the section header table last, so any cut loses it first; here the table
  // stays whole and one section claims a byte more than the file holds.
  ScratchFolder scratch("osdi_section");
  std::string path = osdi_copy(scratch, "bsimcmg.osdi");
  ElfFile file(path);
  std::size_t section = file.last_data_section(true);
  REQUIRE(section > 0);
  std::uint64_t size = fs::file_size(path);
  file.sections[section].sh_size = size + 1 - file.sections[section].sh_offset;
  file.write_back();
  std::string message = load_error(path);
  CHECK_THAT(message, ContainsSubstring(path));
  CHECK_THAT(message, ContainsSubstring("section " + std::to_string(section) + " "));
  CHECK_THAT(message, ContainsSubstring("past the end of the file at " + std::to_string(size) + " bytes"));
}

TEST_CASE("an OSDI segment whose bytes run past the end of the file is refused", "[osdi]") {
  ScratchFolder scratch("osdi_segment");
  std::string path = osdi_copy(scratch, "bsimcmg.osdi");
  ElfFile file(path);
  std::uint64_t size = fs::file_size(path);
  auto last = std::find_if(file.segments.rbegin(), file.segments.rend(),
                           [](const Elf64_Phdr& segment) { return segment.p_type == PT_LOAD; });
  REQUIRE(last != file.segments.rend());
  last->p_filesz = size + 1 - last->p_offset;
  last->p_memsz = std::max<std::uint64_t>(last->p_memsz, last->p_filesz);
  file.write_back();
  std::string message = load_error(path);
  CHECK_THAT(message, ContainsSubstring(path));
  CHECK_THAT(message, ContainsSubstring("segment"));
  CHECK_THAT(message, ContainsSubstring("past the end of the file at " + std::to_string(size) + " bytes"));
}

// NOT A MODEL
TEST_CASE("an OSDI file of 10 bytes is refused as shorter than an ELF64 header", "[osdi]") {
  ScratchFolder scratch("osdi_ten");
  std::string path = osdi_copy(scratch, "bsimcmg.osdi", 10);
  std::string message = load_error(path);
  CHECK_THAT(message, ContainsSubstring(path));
  CHECK_THAT(message, ContainsSubstring("10 bytes, shorter than the 64-byte ELF64 header"));
}

TEST_CASE("a text file in place of the OSDI file is refused as not an ELF file", "[osdi]") {
  ScratchFolder scratch("osdi_text");
  std::string text;
  while (text.size() < 1000) text += "* this is a model card, not a compiled model\n";
  std::string path = scratch.write("bsimcmg.osdi", text);
  std::string message = load_error(path);
  CHECK_THAT(message, ContainsSubstring(path));
  CHECK_THAT(message, ContainsSubstring("not an ELF file"));
}

TEST_CASE("an uncut copy of the kit's OSDI file loads", "[osdi]") {
  ScratchFolder scratch("osdi_whole");
  std::string path = osdi_copy(scratch, "bsimcmg.osdi");
  auto module = Module::load(path, "bsimcmg_va");
  CHECK(module->path() == path);
  CHECK(module->parameter_id("phig") >= 0);
}

// COMMAND
TEST_CASE("corner refuses a kit whose OSDI file is cut short, with the reason and not a signal", "[osdi]") {
  ScratchFolder kit("osdi_corner");
  fs::create_directories(kit.root / "asap7/netlist");
  fs::create_directories(kit.root / "asap7/models/ngspice");
  fs::create_directories(kit.root / "asap7/models/osdi");
  fs::create_symlink(kit_netlist(), kit.root / "asap7/netlist/asap7sc7p5t_28_L.sp");
  fs::create_symlink(kit_card(), kit.root / "asap7/models/ngspice/7nm_TT.pm");
  fs::path osdi = kit.root / "asap7/models/osdi/bsimcmg.osdi";
  fs::copy_file(kit_osdi(), osdi);
  fs::resize_file(osdi, fs::file_size(osdi) / 2);
  std::string cells = kit.write("cells.txt", "INVx8\n");
  std::string out = (kit.root / "out").string();

  RefinRun run = run_refin({"PDK_ROOT=" + kit.root.string(), "FLOW_HOME=" + kit_variable("FLOW_HOME")},
                           {"corner", "--cells", cells, "-o", out});
  INFO(run.output);
  INFO("signal " << run.signal);
  CHECK(run.exited);
  CHECK(run.status == 1);
  CHECK_THAT(run.output, ContainsSubstring(osdi.string()) && ContainsSubstring("cut short"));
  CHECK_FALSE(fs::exists(out));
}

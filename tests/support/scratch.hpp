// Scratch folders for ngspice runs
#pragma once

#include <stdlib.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>

namespace ribtx4::testing {

// Folder with its own ngspice start-up file, removed when the test ends
class ScratchFolder {
public:
    explicit ScratchFolder(const std::string& prefix) {
        std::string pattern = (std::filesystem::temp_directory_path() / (prefix + "_XXXXXX")).string();
        if (mkdtemp(pattern.data()) == nullptr)
            throw std::runtime_error("cannot make a scratch folder");
        path_ = pattern;
        std::ofstream(path_ / ".spiceinit") << "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";
    }
    ~ScratchFolder() {
        std::error_code ignored;
        std::filesystem::remove_all(path_, ignored);
    }
    ScratchFolder(const ScratchFolder&) = delete;
    ScratchFolder& operator=(const ScratchFolder&) = delete;
    const std::filesystem::path& path() const { return path_; }

private:
    std::filesystem::path path_;
};

// Runs ngspice in batch on a deck inside the folder, with its log in log_name
// and, where raw is given, a raw file. Returns ngspice's exit status.
inline int run_ngspice(const ScratchFolder& folder, const std::filesystem::path& deck,
                       const std::filesystem::path& raw, const std::string& log_name,
                       const std::string& environment = "") {
    std::string command = "cd '" + folder.path().string() + "' && " + environment + " ngspice -b ";
    if (!raw.empty())
        command += "-r '" + raw.string() + "' ";
    command += "'" + deck.string() + "' > '" + (folder.path() / log_name).string() + "' 2>&1";
    return std::system(command.c_str());
}

}  // namespace ribtx4::testing
